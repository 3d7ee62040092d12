// vlnggen reorders named ports, so ngspice's d_cosim sees the sequencer through one vector each way.
// d_cosim lists a vector from its most significant bit, so the ranges ascend to keep bit 0 first.
/* verilator lint_off ASCRANGE */
module fujel_seq_cosim (
  input  wire [0:3] in,
  output wire [0:5] out
);

  fujel_seq sequencer (
    .clk    (in[0]),
    .en     (in[1]),
    .rst_n  (in[2]),
    .above  (in[3]),
    .clk_en (out[0]),
    .dis_on (out[1]),
    .div_en (out[2]),
    .comp_en(out[3]),
    .ready  (out[4]),
    .busy   (out[5])
  );

endmodule
