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
through every input edge. `gate_en` drives a transmission gate in the CLK pin itself, with a
PMOS that holds its output high while it is closed. The clkbuf_2 behind it feeds the clock
generator, and a clkbuf_1 feeds the sequencer, so the dlclkp is gone.

A gate that opens or closes asynchronously can make an edge of its own. The output rests high, so
opening makes at most a falling edge, and the first rising edge the sequencer sees is a real CLK
edge, as it was behind the dlclkp. Closing on busy falling comes just after a rising edge, while
CLK is high, and makes no edge. Only closing on RST_N falling while CLK is low makes a rising
edge, when every register is already held in reset and clk_en is falling.

The first version held the output low instead. EN rising while CLK was high then gave the
sequencer a rising edge a few hundred picoseconds after EN, which woke the pump one period early.
At ss that start met the pump's known stall at start-up (n4 pulled to -0.5 V onto its well
diodes, 1.375 to 1.378 us into the run), and pdstop at ss did not finish within its 10 minutes.

| figure | before | after | run |
|---|---|---|---|
| v_lv_max_v, ff, 0 uA | 2.426 V (clock generator's b2 driver), 2.385 V in the o21a | 2.427 V (same b2 driver), 2.077 V at most in the new gate | cycle, ff, iload 0 |
| v_lv_max_v, tt, 0 uA | 2.34 V (o21a, whole signoff run) | 2.323 V (clock generator's NOR latch), 1.926 V at most in the new gate | cycle, tt, iload 0 |
| idd_pd_ua, ff, 0 uA | 2.545 uA | 0.976 uA | cycle, ff, iload 0 |
| idd_pd_ua with CLK stopped, ff / ss | 1.22 / 0.60 uA | 1.216 / 0.599 uA | pdstop, ff and ss |
| t_wake_us, ff, 0 uA | 1.90 us | 1.82 us | cycle, ff, iload 0 |
| vout_mean_v, ff, 0 uA | 5.102 V | 5.035 V | cycle, ff, iload 0 |
| vgs, vgb, vds of the 5 V devices, ff, 0 uA | 3.435, 3.435, 5.221 V | 3.434, 3.434, 5.212 V | cycle, ff, iload 0 |

Every figure is from the schematic. The largest pair on a 1.8 V device is now in the clock
generator: the boost drivers' output devices (b2 pulled about 0.45 V below ground) at ff, and the
stacks of its NOR latches and input latch. These belong to the clock generator, so stress_lv stays
open.
