`timescale 1ns / 1ps

// One sequencer with its own stimulus, started from X like every register in Icarus.
// CLOCK_RUNS = 0 holds CLK at CLOCK_LEVEL through the first reset and starts it later.
module fujel_seq_reset_lane #(
  parameter string NAME = "lane",
  parameter bit CLOCK_RUNS = 1,
  parameter bit CLOCK_LEVEL = 0,
  parameter bit EN_LEVEL = 0
) (
  output int unknown_outputs,
  output int value_errors,
  output int gate_edges,
  output bit done
);

  localparam real PERIOD = 40.0;
  localparam int RESET_CYCLES = 10;
  localparam int RUN_CYCLES = 150;

  logic clk, en, rst_n, above;
  logic clk_en, dis_on, div_en, comp_en, ready, busy;
  logic clock_on;

  // pin gate of spice/fujel_glue.spice: open while RST_N and (EN or busy), output resting high
  logic gate_open;
  assign gate_open = rst_n & (en | busy);

  // The gated clock starts at its resting level and an unknown gate counts as closed, because
  // an edge out of X would clock every register once and hide one that has no reset.
  logic seq_clk = 1'b1;
  always_comb seq_clk = (gate_open === 1'b1) ? clk : 1'b1;

  fujel_seq sequencer (
    .clk(seq_clk), .en, .rst_n, .above,
    .clk_en, .dis_on, .div_en, .comp_en, .ready, .busy
  );

  // clock
  always begin
    wait (clock_on === 1'b1);
    #(PERIOD / 2) clk = ~clk;
  end

  // outputs, unknown after reset asserts
  logic [5:0] outputs;
  logic [5:0] seen_unknown = '0;
  bit checking = 0;
  string output_names [6] = '{"clk_en", "dis_on", "div_en", "comp_en", "ready", "busy"};

  assign outputs = {clk_en, dis_on, div_en, comp_en, ready, busy};

  // Icarus gives $isunknown of a bit selected by a variable as 1, so the bit is copied first.
  logic level;

  always #1 if (checking)
    foreach (output_names[i]) begin
      level = outputs[5 - i];
      if ($isunknown(level) && !seen_unknown[5 - i]) begin
        seen_unknown[5 - i] = 1'b1;
        unknown_outputs++;
        $display("%s: %s is %b at %0t", NAME, output_names[i], level, $time);
      end
    end

  // power-down state while RST_N is held low
  task automatic check_reset_state(string when);
    logic [5:0] expected = 6'b011001;
    if (outputs !== expected) begin
      value_errors++;
      $display("%s: %s, outputs %b, expected %b (clk_en dis_on div_en comp_en ready busy)",
               NAME, when, outputs, expected);
    end
  endtask

  // Count rising edges of the gated clock while RST_N has been low for 1 ps or more.
  // Closing the gate on RST_N while CLK is low makes one rising edge at the assertion itself.
  logic rst_n_late;
  assign #0.001 rst_n_late = rst_n;

  always @(posedge seq_clk)
    if (rst_n === 1'b0 && rst_n_late === 1'b0) begin
      gate_edges++;
      $display("%s: gated clock rose at %0t with RST_N low", NAME, $time);
    end

  task automatic cycles(int count);
    #(PERIOD * count);
  endtask

  initial begin
    unknown_outputs = 0;
    value_errors = 0;
    gate_edges = 0;

    // Inputs are driven 1 ns after time 0, so that RST_N falls from X as an event
    // that every process already waits for.
    #1;
    en = EN_LEVEL;
    above = 1'b0;
    rst_n = 1'b0;
    clk = CLOCK_LEVEL;
    clock_on = CLOCK_RUNS;
    #0.5 checking = 1;

    // first reset from power-up
    cycles(RESET_CYCLES);
    check_reset_state("end of the first reset");
    #13 rst_n = 1'b1;
    if (!CLOCK_RUNS) begin
      cycles(5);
      clock_on = 1'b1;
    end

    // wake-up or divider hold, then a trip
    cycles(RUN_CYCLES / 2);
    above = 1'b1;
    cycles(RUN_CYCLES / 2);
    if (EN_LEVEL && !(clk_en === 1'b1 && ready === 1'b1))
      begin value_errors++; $display("%s: no wake-up after reset (clk_en %b, ready %b)", NAME, clk_en, ready); end
    if (!EN_LEVEL && busy !== 1'b0)
      begin value_errors++; $display("%s: busy still %b after the divider hold", NAME, busy); end

    // second reset, with busy fallen where EN is low
    #7 rst_n = 1'b0;
    #1 check_reset_state("start of the second reset");
    cycles(RESET_CYCLES);
    check_reset_state("end of the second reset");
    #13 rst_n = 1'b1;
    above = 1'b0;
    cycles(RUN_CYCLES);
    if (!EN_LEVEL && (busy !== 1'b0 || div_en !== 1'b0))
      begin value_errors++; $display("%s: divider still on after the second reset", NAME); end

    done = 1;
  end

endmodule

module fujel_seq_reset_tb;

  localparam int LANES = 4;

  int unknown_outputs [LANES];
  int value_errors [LANES];
  int gate_edges [LANES];
  bit [LANES-1:0] done;

  fujel_seq_reset_lane #(.NAME("clock running, EN low"), .CLOCK_RUNS(1), .EN_LEVEL(0))
    running_low (unknown_outputs[0], value_errors[0], gate_edges[0], done[0]);
  fujel_seq_reset_lane #(.NAME("clock running, EN high"), .CLOCK_RUNS(1), .EN_LEVEL(1))
    running_high (unknown_outputs[1], value_errors[1], gate_edges[1], done[1]);
  fujel_seq_reset_lane #(.NAME("clock stopped low, EN low"), .CLOCK_RUNS(0), .CLOCK_LEVEL(0), .EN_LEVEL(0))
    stopped_low (unknown_outputs[2], value_errors[2], gate_edges[2], done[2]);
  fujel_seq_reset_lane #(.NAME("clock stopped high, EN high"), .CLOCK_RUNS(0), .CLOCK_LEVEL(1), .EN_LEVEL(1))
    stopped_high (unknown_outputs[3], value_errors[3], gate_edges[3], done[3]);

  initial begin
    static int unknown_total = 0, value_total = 0, gate_total = 0;

    wait (&done);
    for (int i = 0; i < LANES; i++) begin
      unknown_total += unknown_outputs[i];
      value_total += value_errors[i];
      gate_total += gate_edges[i];
    end

    $display("unknown_outputs = %0d", unknown_total);
    $display("reset_value_errors = %0d", value_total);
    $display("gate_edges_in_reset = %0d", gate_total);
    $finish;
  end

  initial begin
    #100us;
    $display("reset test did not finish within 100 us");
    $fatal(1);
  end

endmodule
