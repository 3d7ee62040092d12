# Clock gate at the pin

The first top cell enabled the sequencer's clock gate (sky130_fd_sc_hd__dlclkp_1) through a
sky130_fd_sc_hd__o21a_1 computing RST_N and (EN or busy), and passed CLK ungated to the clock
generator. Two rows failed in the whole signoff run on the schematic.

The o21a cell has EN and busy on two series PMOS. When EN rises while busy is high, both are off
and the node between them, left at VDD by the EN device, is coupled up by EN's edge until the
n-well junction clamps it. The devices beside it saw 2.34 V at tt and 2.43 V at ff (stress_lv,
limit 2.1 V). The same node floats at VDD when busy rises while EN is high and RST_N is low, so
swapping the inputs does not help. Any static gate of EN and busy has such a stack, because each
of them can rise while the other is high (an EN pulse during the divider hold, a reset that
presets busy while EN is high).

CLK also kept toggling the pin receiver (clkbuf_2), its wire and the clock generator's input
latch in power-down, which gave 2.545 uA at ff and 85 C with the sequencer's 0.5 uA
(pd_current, limit 2 uA).

The enable is now built from pass gates. A transmission gate passes EN to the node `wake` while
busy is low, and a PMOS on busy's complement holds `wake` at VDD while busy is high. A second
transmission gate passes `wake` to `gate_en` while RST_N is high, and an NMOS on RST_N's
complement holds `gate_en` low while RST_N is low. Each holding device shares its gate signal with
one half of the transmission gate it backs, so every node is driven in every input state and
through every input edge. `gate_en` drives a transmission gate in the CLK pin itself, with an NMOS
that holds its output low while it is closed. The clkbuf_2 behind it feeds the clock generator,
and a clkbuf_1 feeds the sequencer, so the dlclkp is gone.

A gate that opens or closes asynchronously can cut a clock pulse short. It opens on EN or RST_N
rising, when clk_en is low and every sequencer register is idle or held by a synchroniser, and it
closes on busy falling (just after a rising edge) or on RST_N falling (every register is reset).
Only a falling edge can move, which no register uses.

| figure | before | after | run |
|---|---|---|---|
| v_lv_max_v, ff, 0 uA | 2.43 V (o21a) | 2.43 V (clock generator's b2 driver), 2.05 V in the new gate | cycle, ff, iload 0, schematic |
| idd_pd_ua, ff, 0 uA | 2.545 uA | 0.977 uA | cycle, ff, iload 0, schematic |
| idd_pd_ua with CLK stopped, ff | 1.22 uA | 1.215 uA | pdstop, ff, schematic |

The largest pair on a 1.8 V device at ff is now in the clock generator: the boost drivers' output
devices (b2 pulled 0.45 V below ground) and the stacks of its input latch on clk_i. These belong
to the clock generator and stay listed in `signoff/pending` under stress_lv.
