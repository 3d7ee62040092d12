# Gated clock rising out of X in the reset test

The reset test runs four copies of the sequencer side by side, each from X, with the CLK pin gate
of `spice/fujel_glue.spice` modelled by its logic function (open while RST_N and (EN or busy), output
resting high). In the first version the gate output was a continuous assignment and every input
started at X. When RST_N was driven low at 1 ns, the sequencer clock went from X to 1, which
Icarus takes as a rising edge. Every register was clocked once before its reset had acted, and
because the RTL takes the else branch of an `if` on X, a register with no reset was loaded with a
known value. A copy of the RTL without the reset of `hold_count` and `busy` then gave no unknown
output, and only the check of the reset values caught it.

The gated clock is now a variable that starts at its resting level, and an unknown gate counts as
closed. The table gives the figures of the clean RTL and of three copies of it, each changed by
hand for this run and not kept.

| RTL | unknown_outputs | reset_value_errors | gate_edges_in_reset |
|---|---|---|---|
| `rtl/fujel_seq.sv` | 0 | 0 | 0 |
| `hold_count` and `busy` without reset | 8 | 12 | 0 |
| `clk_en` left out of the run-state clear | 4 | 12 | 0 |
| `above_pipe` without reset | 0 | 0 | 0 |

Note that `above_pipe` with no reset never reaches an output, because READY is cleared with the
run state and the pipe is flushed long before the settle count ends. A testbench copy whose gate
ignores RST_N gave `gate_edges_in_reset = 61`. Every figure is from Icarus 13.0 on the RTL.
