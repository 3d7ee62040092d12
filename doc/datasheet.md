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
| READY | output | VDD | high once VOUT has first reached regulation after EN rose |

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
READY rises at the first synchronised `above` after the pump clock was enabled.

EN or RST_N low powers the macro down at once, with no clock needed: the pump clock stops, all
four phases rest low, the comparator is cut off and the discharge switch takes VOUT to ground
within 2 us. The divider stays connected for 100 clock cycles (4 us), so that vfb cannot float up
to VOUT while the comparator's inputs still see it, and CLK is then gated at the pin.

## Results

The figures come from the whole `signoff run signoff/fujel.toml` and `signoff run
signoff/fujel_pump.toml` of a576818, with the pump core simulated from its extracted layout
(Magic, capacitance only) and the other blocks from their schematics. The corners are tt (1.80 V,
27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The load is a
sink of up to 20 uA on 20 pF.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| mean VOUT at 10 uA | 4.80 to 5.20 V | 5.019 V | | | transistors, extracted core |
| mean VOUT at 0 / 20 uA | 4.80 to 5.20 V | 5.036 / 4.986 V | 5.042 / 4.958 V | 4.995 / 4.986 V | transistors, extracted core |
| mean VOUT, 10 mismatch samples at 10 uA | 4.80 to 5.20 V | 4.958 to 5.063 V | | | transistors, extracted core |
| wake-up to 4.80 V at 20 uA | 10 us at most | 2.02 us | 2.38 us | 1.90 us | transistors, extracted core |
| open-loop current at 5.0 V, 20 mismatch samples | 35 uA at least | | 47.57 to 47.68 uA | | transistors, extracted core |
| open-loop current of the pump core alone at 5.0 V | 35 uA at least | 64.04 uA | 51.87 uA | 71.78 uA | extracted core |
| g5v0d10v5 gate-source / gate-bulk | 5.5 V at most | 3.27 / 3.29 V | 3.00 / 3.10 V | 3.38 / 3.45 V | transistors, extracted core |
| g5v0d10v5 drain-source | 6.0 V at most | 5.20 V | 5.17 V | 5.17 V | transistors, extracted core |
| any pair of a 1.8 V device | 2.1 V at most | 1.94 V | 1.79 V | 2.09 V | transistors, extracted core |
| deep n-well junction forward voltage | 0.3 V at most | 0.034 V | 0.033 V | 0.036 V | transistors, extracted core |
| switched p-well over the lower diffusion in it | 0.5 V at most | **0.835 V** | **0.880 V** | **0.752 V** | transistors, extracted core |
| power-down supply current, with 0.5 uA for the sequencer | 2 uA at most | 0.60 uA | 0.76 uA | 0.68 uA | transistors, extracted core |
| VOUT 2 us after EN falls | 100 mV at most | 0.08 mV | 0.22 mV | 0.31 mV | transistors, extracted core |
| supply current in regulation at 10 uA | 400 uA at most | 157.8 uA | | | transistors, extracted core |
| ripple at 20 uA (stretch) | 250 mV at most | 330 mV | 299 mV | **300 mV** | transistors, extracted core |
| supply current at 10 uA (stretch) | 250 uA at most | 157.8 uA | | | transistors, extracted core |
| model's wake-up against the transistors' | 15% at most | 1.55% | 2.13% | 0.09% | model and transistors |
| sequencer setup / hold slack, 5% derate | 0 ns at least | | 9.724 / 0.094 ns (ss_100C_1v60) | 9.868 / 0.057 ns (ff_n40C_1v95) | routed sequencer |
| sequencer leakage at ff_100C_1v95 | 0.5 uA at most | | | 0.443 uA | routed sequencer, Liberty |

The sequencer's self-checking bench found no failure on its RTL or on its 59-cell Yosys netlist,
the reset test found no unknown output, and the routed sequencer (61 cells, 690.7 um2) has no
routing or antenna violation. The README lists every row, with the clock generator's and
comparator's own rows.

## Curves

![VOUT at wake-up](img/wake_tt.png)

VOUT from EN rising at tt with 20 uA, on transistors (cycle bench) and on the real-number model
with the parameters that the model bench measured at tt. The pump clock starts 16 cycles after
the bias, about 0.8 us after EN, and VOUT reaches 4.80 V 2.02 us after EN (the whole run of
a576818).

![open-loop line](img/openloop_tt.png)

Output voltage against output current with the clock never gated, at tt, on transistors (the
iopen bench with VOUT held at 3.5 to 6.0 V, run by `make figures`, divider connected) and the
model's open-loop line less the divider's current.

![ripple](img/ripple_ff.png)

VOUT in regulation at ff with 20 uA over the 2 us before EN falls. Each skip burst ends one
transfer after the comparator trips, and the ripple of about 300 mV peak to peak comes from that
transfer, the comparator's hysteresis referred to VOUT and its delay.

![supply current](img/supply_tt.png)

Supply current in regulation against load at tt, from the cycle runs at 0, 10 and 20 uA.

## Real-number model

`model/fujel_model.sv` models the macro for the radio's top-level simulations in Icarus Verilog.
The pump follows Equation (1) of "Evaluation of Charge Transfer Blocks in CP Circuit
Topologies", Vout = (N+1)VDD - N·Iout/(f·Cp) less the ohmic and stray losses, as a ladder of
four stages that also charges its inner nodes from 0 V. The model bench measures its parameters
at each corner from block runs, and `doc/model.md` gives the ports, equations and parameters. The
table below comes from the model bench in the whole run of a576818, on transistors with the pump
core extracted.

| parameter | tt | ss | ff |
|---|---|---|---|
| open-circuit voltage of the pump line | 7.655 V | 7.550 V | 8.421 V |
| output resistance of the pump line | 41.5 kOhm | 49.4 kOhm | 47.1 kOhm |
| effective pump capacitance, N/(f·Rout) | 3.86 pF | 3.24 pF | 3.40 pF |
| loss a stage | 0.336 V | 0.138 V | 0.370 V |
| precharge level | 0.914 V | 0.629 V | 1.206 V |
| wake-up to 4.80 V, model / transistors | 1.988 / 2.019 us | 2.334 / 2.385 us | 1.899 / 1.897 us |

## Layout

![fujel_pump layout](img/fujel_pump_layout.png)

The pump core (fujel_pump) is drawn in Magic by `layout/fujel_pump.tcl` with the kit's device
generators, a column a stage from VDD on the left to VOUT on the right. It is 29,539 um2 (about
240 by 123 um), passes the kit's KLayout DRC deck and Magic's full rules with no error, matches its
schematic in LVS, and carries 1,995 fF of extracted wiring. The clock generator, divider,
comparator and discharge switch are not drawn yet, and the sequencer is routed on its own
(690.7 um2).

## Crossings

Each block's shortest bench was run once at the crossings of the ranges, outside CI, with
`make crossings` (configuration signoff/crossings.toml) on the tree of 9d6908a, the pump core
extracted and the other blocks on their schematics. The clkphase rows come from `signoff sim
signoff/crossings.toml clkphase` on the tree of 814de4a, which has the clock generator and the
bench of a576818 (the generator driving the extracted pump core). The whole macro's cycle bench was run by hand
at two of them with 20 uA (`signoff sim signoff/crossings.toml cycle --corner C`).

| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold_low | ff | 1.62 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

| bench and figure | limit | ss_hot | ff_cold_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| clkphase, overlap | 1 ns at least | 4.17 ns | 2.68 ns | 2.62 ns | 3.66 ns | 2.12 ns |
| clkphase, boost inside its window | 1 ns at least | 2.75 ns | 2.07 ns | 1.89 ns | 2.72 ns | 1.46 ns |
| clkphase, phases at rest | 0.1 V at most | 12.2 mV | 0.006 mV | 0.12 mV | 2.6 mV | 0.78 mV |
| clkphase, p1 pulses after a trip | 1 at most | 0 | 0 | 0 | 0 | 0 |
| comp, decision rising / falling | 20 ns at most | 8.6 / 8.7 ns | 5.9 / 6.1 ns | 5.6 / 5.4 ns | 7.1 / 7.4 ns | 5.6 / 5.1 ns |
| comp, start-up | 640 ns at most | 19.6 ns | 14.0 ns | 14.4 ns | 15.8 ns | 14.3 ns |
| divdis, ratio | 4.10 to 4.19 | 4.1427 | 4.1434 | 4.1426 | 4.1430 | 4.1435 |
| divdis, discharge current at 5.0 V | 60 uA at least | 148 uA | 233 uA | 181 uA | 189 uA | 311 uA |
| divdis, VOUT 2 us after dis_on | 100 mV at most | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| divdis, highest vfb | 2.1 V at most | 1.254 V | 1.254 V | 1.254 V | 1.254 V | 1.254 V |
| pump, open-loop current at 5.0 V | 35 uA at least | 51.7 uA | 39.5 uA | 39.2 uA | 39.1 uA | 91.7 uA |
| pump, well forward voltage | 0.3 V at most | 0.296 V | 0.123 V | 0.105 V | **0.303 V** | 0.028 V |
| cycle at 20 uA, well forward voltage | 0.3 V at most | 0.030 V | | | 0.037 V | |
| cycle at 20 uA, mean VOUT | 4.80 to 5.20 V | 4.950 V | | | 4.942 V | |
| cycle at 20 uA, wake-up | 10 us at most | 2.27 us | | | 3.30 us | |
| cycle at 20 uA, 1.8 V device stress | 2.1 V at most | 1.77 V | | | 1.88 V | |

One case misses. In the pump bench's start-up from 0 V, whose phases start 21 ns after the supply
ramp, n4 is pulled 0.30 V below the substrate when p2 first falls, before the precharge diode Mpc4
has charged it, at slow transistors with low passives. In the macro the settle count gives the
precharge at least 640 ns before the first phase, and the cycle bench at the same crossing stays
at 0.037 V. The case is listed in signoff/pending and is not mended yet.

## Not met

| item | figure | reason |
|---|---|---|
| switched p-wells of the pump | 0.713 to 0.880 V against 0.5 V | When the output node of a stage falls at each swap, Cmid holds the p-well at the input node, and the well switch's gate drive equals the forward voltage it is to relieve, so the source or drain junction conducts first. Sizes and three structures were tried and are recorded in the note on the pump well switches. |
| ripple at ff with 20 uA (stretch) | 300 mV against 250 mV | One output transfer, the hysteresis and the comparator's delay add up to about 300 mV; a lower ripple needs two interleaved half-size pumps. |
| pump bench start-up at ss with low passives | 0.303 V against 0.3 V | See Crossings; the macro's own wake-up stays at 0.037 V there. |
| deep n-well ties in LVS | not checked by LVS | Magic extracts no well junction, so `make wells` follows each deep n-well from its port label instead. |

The curves are drawn by `tools/datasheet_plots.py` and `tools/layout_png.py` (`make figures`)
from the runs named under each of them and in their footers.
