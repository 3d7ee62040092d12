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

The remaining step was in the RTL. The settle count (5 bits) runs only while the macro is awake
and the hold count (7 bits) only while it is not, so `rtl/fujel_seq.sv` now has one 7-bit counter
for both. Wake-up loads it with 115 and counts the settle period down to 100, where it rests while
awake, and power-down counts the hold from 100 to zero, so the 16 edges from comp_en to clk_en and
the 100-cycle hold are unchanged. The sequencer has 17 registers, and `signoff sim signoff/fujel.toml
seqflow --corner tt` gave 61 cells, 690.7 um2 and 0.443 uA at ff_100C_1v95, with every slack
positive (setup 9.724 and 9.868 ns, hold 0.094 and 0.057 ns at the slow and fast corners). The
sequencer bench and the reset test passed on the new RTL (seqbench 0 failures on the RTL and on
its 59-cell netlist, seqreset 0 unknown outputs).
