# fujel datasheet

fujel is a 5.0 V charge-pump hard macro on SKY130 for the antenna-switch gate of a duty-cycled
sub-GHz radio. A four-stage, four-phase charge-transfer pump of g5v0d10v5 NMOS in deep n-well,
clocked at 25 MHz from the radio's clock, lifts the 1.62 to 1.98 V supply to 5.0 V. A comparator
holds the output by skipping pump cycles, a sequencer orders wake-up and power-down, and in
power-down the macro draws leakage only.

```
 CLK 25 MHz ─┬──────────────────────────────┐
 EN ─────┐   │ gated                        v
 RST_N ──┤ ┌─┴──────────┐ clk_en  ┌──────────────┐ p1 p2 b1 b2 ┌─────────────┐
         └>│ fujel_seq  ├────────>│ fujel_clkgen ├────────────>│ fujel_pump  ├──┬──> VOUT
 READY <───┤            │         └──────────────┘             └─────────────┘  │   20 pF and
           │            │ dis_on          ^ above                ┌───────────┐  │   load outside
           │            ├─────────────────┼─────────────────────>│ fujel_dis ├──┤
           │            │ div_en  ┌───────┼──────┐               └───────────┘  │
           │            ├────────>│ fujel_div    │<─────────────────────────────┘
           │            │ comp_en └───────┼──────┘
           │            │                 │ vfb
           │            │<──above─┤ fujel_comp   │<── VREF 1.2 V
           └────────────┘
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | single supply |
| VOUT | output | 0 to 5.2 V | pump output; 20 pF and the load are outside the macro |
| CLK | input | VDD | 25 MHz clock, which may run or stop in power-down |
| EN | input | VDD | high to run, low for power-down at once |
| RST_N | input | VDD | active-low reset of the sequencer, which also powers the macro down |
| VREF | input | 1.2 V | reference, loaded by a gate only |
| READY | output | VDD | high from the first comparator trip after EN rose. At light load VOUT can still be above 5.20 V for a short while after READY rises. |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 25 MHz (40 ns) |
| load current | 0 to 20 uA |
| output capacitor | 20 pF |

## Operation

EN rising starts a wake-up. After the enable synchroniser the discharge switch opens, the
divider closes and the comparator is biased, and 16 clock cycles later the pump clock is enabled.
From then on the clock generator passes CLK only while the comparator's output `above` is low, so
the pump skips cycles once VOUT has reached about 5.0 V (the divider's ratio of 4.143 times VREF).
READY rises at the first synchronised `above` after the pump clock was enabled. This first trip
comes late on the rising slope, because the divider's tap lags VOUT while it rises, so at light
load VOUT overshoots the window after it.

EN or RST_N low powers the macro down at once, with no clock needed: the pump clock stops, all
four phases rest low, the comparator is cut off and the discharge switch takes VOUT to ground
within 2 us. The divider stays connected for 100 clock cycles (4 us), so that vfb cannot float up
to VOUT while the comparator's inputs still see it, and CLK is then gated at the pin.

## Results

The figures come from the whole `signoff run` of `signoff/fujel.toml`, `signoff/fujel_pump.toml`
and `signoff/fujel_margin.toml` in the `.ci/run` of 901130e, with the pump core simulated from its
extracted layout (Magic, capacitance only) and the other blocks from their schematics. The corners
are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C,
low). The load is a sink of up to 20 uA on 20 pF.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| mean VOUT at 10 uA | 4.80 to 5.20 V | 4.966 V | | | transistors, extracted core |
| mean VOUT at 0 / 20 uA | 4.80 to 5.20 V | 4.970 / 4.976 V | 5.089 / 4.976 V | 4.988 / 4.967 V | transistors, extracted core |
| mean VOUT, 10 mismatch samples at 10 uA | 4.80 to 5.20 V | 4.938 to 5.026 V | | | transistors, extracted core |
| wake-up to 4.80 V at 20 uA | 10 us at most | 1.98 us | 2.27 us | 1.86 us | transistors, extracted core |
| open-loop current at 5.0 V, 20 mismatch samples | 35 uA at least | | 53.73 to 53.95 uA | | transistors, extracted core |
| open-loop current at 5.0 V, 1.62 V, -40 C, low passives, slow / fast transistors | 40 uA at least | | 41.24 uA | 42.57 uA | transistors, extracted core |
| open-loop current of the pump core alone at 5.0 V | 35 uA at least | 68.01 uA | 55.80 uA | 75.04 uA | extracted core |
| g5v0d10v5 gate-source / gate-bulk | 5.5 V at most | 3.48 / 3.58 V | 3.38 / 3.38 V | 3.64 / 3.87 V | transistors, extracted core |
| g5v0d10v5 drain-source | 6.0 V at most | 5.18 V | 5.18 V | 5.15 V | transistors, extracted core |
| any pair of a 1.8 V device | 2.1 V at most | 1.94 V | 1.80 V | 2.09 V | transistors, extracted core |
| deep n-well junction forward voltage | 0.3 V at most | 0.032 V | 0.029 V | 0.040 V | transistors, extracted core |
| switched p-well over the lower diffusion in it | 0.5 V at most | **0.836 V** | **0.902 V** | **0.761 V** | transistors, extracted core |
| power-down supply current, with 0.5 uA for the sequencer | 2 uA at most | 0.57 uA | 0.56 uA | 0.58 uA | transistors, extracted core |
| VOUT 2 us after EN falls | 100 mV at most | 0.06 mV | 0.04 mV | 0.06 mV | transistors, extracted core |
| supply current in regulation at 10 uA | 400 uA at most | 131.1 uA | | | transistors, extracted core |
| ripple at 20 uA (stretch, ff) | 250 mV at most | 242 mV | 254 mV | 203 mV | transistors, extracted core |
| supply current at 10 uA (stretch) | 250 uA at most | 131.1 uA | | | transistors, extracted core |
| model's wake-up against the transistors' | 15% at most | 2.60% | 4.96% | 0.45% | model and transistors |
| sequencer setup / hold slack, 5% derate | 0 ns at least | | 9.724 / 0.094 ns (ss_100C_1v60) | 9.868 / 0.057 ns (ff_n40C_1v95) | routed sequencer |
| sequencer leakage at ff_100C_1v95 | 0.5 uA at most | | | 0.443 uA | routed sequencer, Liberty |

The mean VOUT and ripple rows are steady-state figures, taken over the 4 us before EN falls. Just
after a wake-up at light load VOUT overshoots, and its 1 us mean exceeds 5.20 V for a short while,
which fails the window at the slow corner with no load in a mismatch sample (on transistors, pump
core extracted).

The sequencer's self-checking bench found no failure on its RTL or on its 59-cell Yosys netlist,
the reset test found no unknown output, and the routed sequencer (61 cells, 690.7 um2) has no
routing or antenna violation. The README lists every row, with the clock generator's and
comparator's own rows.

## Curves

![VOUT at wake-up](img/wake_tt.png)

VOUT from EN rising at tt with 20 uA, on transistors (cycle bench) and on the real-number model
with the parameters that the model bench measured at tt. The pump clock starts 16 cycles after
the bias, about 0.8 us after EN, and VOUT reaches 4.80 V 1.98 us after EN (the whole run of
77d4b2a).

![open-loop line](img/openloop_tt.png)

Output voltage against output current with the clock never gated, at tt, on transistors (the
iopen bench with VOUT held at 3.5 to 6.0 V, run by `make figures`, divider connected) and the
model's open-loop line less the divider's current.

![ripple](img/ripple_ff.png)

VOUT in regulation at ff with 20 uA over the 2 us before EN falls. Each skip burst ends one
transfer after the comparator trips, and the ripple of about 200 mV peak to peak comes from that
transfer, the comparator's hysteresis referred to VOUT and its delay.

![supply current](img/supply_tt.png)

Supply current in regulation against load at tt, from the cycle runs at 0, 10 and 20 uA.

## Real-number model

`model/fujel_model.sv` models the macro for the radio's top-level simulations in Icarus Verilog.
The pump follows Equation (1) of "Evaluation of Charge Transfer Blocks in CP Circuit
Topologies", Vout = (N+1)VDD - N·Iout/(f·Cp) less the ohmic and stray losses, as a ladder of
four stages that also charges its inner nodes from 0 V. The model bench measures its parameters
at each corner from block runs, and `doc/model.md` gives the ports, equations and parameters. The
table below comes from the model bench in the whole run of 901130e, on transistors with the pump
core extracted.

| parameter | tt | ss | ff |
|---|---|---|---|
| open-circuit voltage of the pump line | 8.051 V | 7.427 V | 8.784 V |
| output resistance of the pump line | 44.8 kOhm | 44.3 kOhm | 50.0 kOhm |
| effective pump capacitance, N/(f·Rout) | 3.57 pF | 3.61 pF | 3.20 pF |
| loss a stage | 0.237 V | 0.168 V | 0.279 V |
| precharge level | 0.940 V | 0.644 V | 1.232 V |
| wake-up to 4.80 V, model / transistors | 1.927 / 1.979 us | 2.154 / 2.267 us | 1.848 / 1.857 us |

## Layout

![fujel_pump layout](img/fujel_pump_layout.png)

The pump core (fujel_pump) is drawn in Magic by `layout/fujel_pump.tcl` with the kit's device
generators, a column a stage from VDD on the left to VOUT on the right. It is 29,539 um2 (about
240 by 123 um), passes the kit's KLayout DRC deck and Magic's full rules with no error, matches its
schematic in LVS, and carries 1,751 fF of extracted wiring (the pump's own run in the CI of
901130e). The clock generator, divider,
comparator and discharge switch are not drawn yet, and the sequencer is routed on its own
(690.7 um2).

## Crossings

Each block's shortest bench and the macro's open-loop current were run at the crossings of the
ranges with `make crossings` (the recorded sweep sweeps/crossings.toml, outside CI) on the tree of
77d4b2a, the pump core extracted and the other blocks on their schematics, nominal. The whole
macro's cycle bench was run by hand at two of them with 20 uA on the same tree (`signoff sim
sweeps/crossings.toml cycle --corner ss_hot,ss_passives_low --at iload=20e-6 --samples 0`). The
open-loop current at the two crossings of 1.62 V and -40 C with low passives is also a row of its
own, 40 uA at least, in signoff/fujel_margin.toml, which CI runs whole.

| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold_low | ff | 1.62 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

| bench and figure | limit | ss_hot | ff_cold_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| iopen, macro's open-loop current at 5.0 V | 35 uA at least (40 uA at the two low-passive crossings at -40 C) | 53.2 uA | 42.6 uA | 42.2 uA | 41.2 uA | 94.9 uA |
| pump, open-loop current of the core alone at 5.0 V | 35 uA at least | 56.0 uA | 43.7 uA | 43.5 uA | 42.2 uA | 95.3 uA |
| pump, deep n-well forward voltage from a start at 0 V | 0.3 V at most | 0.194 V | 0.060 V | 0.026 V | 0.222 V | 0.024 V |
| clkphase, overlap | 1 ns at least | 4.17 ns | 2.68 ns | 2.61 ns | 3.66 ns | 2.12 ns |
| clkphase, boost inside its window | 1 ns at least | 2.75 ns | 2.07 ns | 1.89 ns | 2.72 ns | 1.46 ns |
| clkphase, phases at rest | 0.1 V at most | 10.2 mV | 0.07 mV | 0.31 mV | 3.0 mV | 0.52 mV |
| clkphase, p1 pulses after a trip | 1 at most | 0 | 0 | 0 | 0 | 0 |
| comp, decision rising / falling | 20 ns at most | 8.7 / 8.8 ns | 5.9 / 6.1 ns | 5.6 / 5.4 ns | 7.2 / 7.4 ns | 5.6 / 5.3 ns |
| comp, start-up | 640 ns at most | 19.5 ns | 14.7 ns | 14.2 ns | 15.8 ns | 14.5 ns |
| divdis, ratio | 4.10 to 4.19 | 4.1413 | 4.1414 | 4.1413 | 4.1413 | 4.1416 |
| divdis, discharge current at 5.0 V | 60 uA at least | 148 uA | 233 uA | 181 uA | 189 uA | 311 uA |
| divdis, VOUT 2 us after dis_on | 100 mV at most | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| divdis, highest vfb | 2.1 V at most | 1.250 V | 1.250 V | 1.250 V | 1.250 V | 1.250 V |
| cycle at 20 uA, deep n-well forward voltage | 0.3 V at most | 0.025 V | | | 0.032 V | |
| cycle at 20 uA, mean VOUT | 4.80 to 5.20 V | 4.964 V | | | 4.957 V | |
| cycle at 20 uA, wake-up | 10 us at most | 2.26 us | | | 2.78 us | |
| cycle at 20 uA, 1.8 V device stress | 2.1 V at most | 1.74 V | | | 1.78 V | |
| cycle at 20 uA, switched p-well forward voltage | 0.5 V at most | **0.742 V** | | | **0.896 V** | |

Every figure of the sweep is met but the switched p-well row, which misses at every corner (see Not
met). The pump bench starts its phases 640 ns after its supply, in the macro's own order, as the
sequencer's settle count does; until 77d4b2a it started them 21 ns after the supply, and its
start-up then missed the deep n-well row at ss_passives_low (0.303 V, note on the pump bench's
start).

## Not met

| item | figure | reason |
|---|---|---|
| switched p-wells of the pump | 0.754 to 0.902 V against 0.5 V (CI of 901130e) | When the output node of a stage falls at each swap, Cmid holds the p-well at the input node, and the well switch's gate drive equals the forward voltage it is to relieve, so the source or drain junction conducts first. Sizes and three structures were tried and are recorded in the note on the pump well switches. |
| deep n-well ties in LVS | not checked by LVS | Magic extracts no well junction, so `make wells` follows each deep n-well from its port label instead. |

The curves are drawn by `tools/datasheet_plots.py` and `tools/layout_png.py` (`make figures`)
from the runs named under each of them and in their footers.
