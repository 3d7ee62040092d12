# d_cosim vector bit order

The first cycle runs of the sequencer alone saw the clock arrive on `above` and `busy` come out
on `clk_en`. d_cosim lists a vector from its most significant bit, so `[clk en rst above]` reached
`in[3:0]` reversed. The wrapper `rtl/fujel_seq_cosim.v` now declares ascending ranges (`[0:3]`,
`[0:5]`), which keeps the first node of each ngspice vector on bit 0. Verilator's ASCRANGE warning
is switched off in that file only.
