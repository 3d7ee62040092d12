# Asynchronous inputs in the sequencer SDC

EN, RST_N and `above` have no timing relation to CLK. The first SDC gave them only
`set_max_delay -ignore_clock_latency` and `set_false_path -hold`. OpenSTA's `check_setup` then
reported the three inputs as missing `set_input_delay` and the D pin of the first `above`
synchroniser register as an unconstrained endpoint, although `report_checks` timed that path
against the max delay. The STA step of `flow/seqflow.sh` fails on any `check_setup` warning, so
the run gave no figures.

The three inputs now also have a zero input delay on clk, which only starts their paths at the
pins. The max delay of a quarter period (10 ns) replaces the setup and recovery checks on these
paths, and the false path removes hold and removal. `check_setup` is clean at both corners.

Note that the stock flow ran to the end in a test copy whose `create_clock` named a port that
does not exist. Only the script's own `check_setup` stopped that run.
