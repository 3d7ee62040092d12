# Sequencer bench first cut

The sequencer bench (`tools/seqbench.sh`, `tb/fujel_seq_tb.sv`) synthesises `rtl/fujel_seq.sv`
onto sky130_fd_sc_hd with Yosys and runs the same testbench in Icarus on the RTL and on that
netlist. Four faults were met while it was set up.

- Yosys's `check -assert` reported every output of the mapped netlist as undriven, because the
  library cells were unknown to it and had no port directions. The script now reads the Liberty
  file with `read_liberty -lib` before synthesis.
- Without a restriction abc mapped part of the logic onto the kit's low-power isolation cells
  (sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_isobufsrc_1), and dfflibmap
  offered sky130_fd_sc_hd__lpflow_inputisolatch_1 for latches. These cells need a separate
  supply scheme, so both passes are given `-dont_use *lpflow*`.
- Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits (a vector variable gives
  the right answer). The first run therefore counted a failure at every sample of the state rules.
  The testbench now tests the reduction XOR of the outputs against `1'bx`.
- The first script cleared `*.log` in its run folder, which under signoff is `$SIGNOFF_DIR` and
  holds signoff's own `command.log`, so `signoff sim` stopped with a missing file. The script now
  removes only the files that it writes itself.

## Results

The figures below come from `signoff sim signoff/fujel.toml seqbench --corner tt` on f602de0,
with the real-number model at its default parameters, 10 uA of load, VDD 1.8 V and VREF 1.2 V.
The bench ran in 2.9 s. It runs at the typical corner only, because no corner bears on the logic.

| figure | RTL | netlist |
|---|---|---|
| failures | 0 | 0 |
| cells (18 dfrtp_1 and 4 dfstp_1 among them) | | 63 |
| EN to comp_en, wake-up from 0 V | 90 ns | 91 ns |
| EN to clk_en | 730 ns | 731 ns |
| EN to READY | 2010 ns | 2011 ns |
| EN to VOUT at 4.80 V | 1822.5 ns | 1822.5 ns |
| mean VOUT over the last microsecond of the first regulation | 4.9853 V | 4.9853 V |

With the planted fault `tests/faults/seq_settle_skipped.patch` the bench reported 12 failures
(4 on the RTL, 8 on the netlist), and `signoff run --only faults` on a copy without the clock
generator's fault caught it through seq_bench.
