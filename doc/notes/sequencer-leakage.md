# Sequencer leakage at ff_100C_1v95

The routed sequencer's leakage is taken from the sky130_fd_sc_hd Liberty at ff_100C_1v95 by
OpenSTA's `report_power` (the library's state-dependent leakage at the default input activity)
and divided by the library's 1.95 V. The power-down rows of cycle and pdstop add a fixed 0.5 uA
for it, and the project row seq_leakage holds the figure to that.

The first run of the stock flow gave 0.816 uA. Hold repair had added 19 delay cells, because
the SDC had the 0.25 ns setup uncertainty for hold too, the ports had buffers of their own, and
the clock tree had clkbuf_8 cells. The table gives the runs of `flow/seqflow.sh` that followed,
each on the routed netlist with the settings of the row before it plus its own.

| flow settings | cells | area (um2) | leakage_ff_ua |
|---|---|---|---|
| stock, 0.25 ns hold uncertainty, 0.1 ns hold margin | 106 | 1236.2 | 0.816 |
| 0.05 ns hold uncertainty and margin, ports unbuffered, clkbuf_2 tree | 78 | 955.9 | 0.651 |
| no dummy load in the clock tree, ABC area script | 109 | 993.5 | 0.700 |
| ABC's default script again | 77 | 925.9 | 0.627 |
| counters mapped without half adders (committed) | 74 | 853.3 | 0.546 |

The area script replaced complex gates by many nand2 and inverters, which leak more, so it was
dropped. The committed settings still miss the 0.5 uA row by 0.046 uA. The 22 registers (18
dfrtp_1 and 4 dfstp_1, 35.4 and 40.1 nW each by their cell leakage) take 0.797 uW, which is
0.41 uA, and leave 0.09 uA for about 50 gates and the clock buffers.

The remaining step is in the RTL, which this note does not change. The settle count (5 bits)
runs only while the macro is awake and the hold count (7 bits) only while it is not, so one
counter could serve both and save about 5 registers (about 0.09 uA). Otherwise the budget moves
to the measured figure, and idd_pd_ua in cycle and pdstop rises by 0.05 uA, against a 2 uA
row whose ff figure in the README is 0.66 uA (schematic, whole run of be09006).
