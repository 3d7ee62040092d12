# Pump on overlapping main phases

The pump bench now drives the new clock order: p1 and p2 overlap 2 ns at each swap, b1 and b2
lie 1.5 ns inside the window where their own main phase is alone, and the first p1 window has no
overlap before it. Figures below are from the pump bench on the schematic at ss (1.62 V, -40 C)
unless another corner is named.

| step | run | iout_ua | weakest drive | dnw_fwd_max_v |
|---|---|---|---|---|
| first cut as landed, old phases | build/sim-pump, schematic | 11.8 | not measured | not measured |
| overlap, Cblnc 4 by 4 um, aux W = 10 um, stage 4 deep n-well on VOUT | build/sim-x-A, edited netlist | 42.2 | 0.12 V (output switch) | 0.45 (stage 3) |
| deep n-wells of stages 1 to 3 on the higher of VDD and the input node | build/sim-x-C, edited netlist | 38.3 | 0.12 V (output switch) | 0.10 |
| output switch aux gate on n5 | build/sim-pump-ss, schematic at f6e7f4b | 48.1 | 1.23 V (stage 3) | 0.10 |
| Caux 12 by 12 um, gate node near a tenth of Cp | build/sim-x-F, edited netlist | 54.6 | 1.09 V (stage 3) | 0.11 |
| Caux 10 by 10 um | build/sim-x-G, edited netlist | 55.1 | 0.94 V (stage 3) | 0.12 |

## Output switch drive

With its auxiliary gate on VOUT the output switch's gate was precharged only to VOUT less a
threshold, and its boosted drive near the end of a transfer was 0.12 V. The auxiliary gate now
sits on n5, a small node pumped by p1 (C5, 10 by 10 um) and reset to VOUT during each b2 boost by
Mfol4, whose gate is g4. n5 is high during the overlap before each output transfer, so g4 is
carried up with n4 as in the inner stages. The drive rose to 1.59 V and the current to 48.1 uA.

## Deep n-well junctions at wake-up

Moving the last deep n-well to VOUT removed the ps2dn forward bias of stage 4, but then n1 to n3
each dipped about 0.4 V below ground the first time their phase fell, because each node dumps into
an empty next stage (stage 1 at 64 ns, stage 3 at 104 ns, 0.42 and 0.45 V). The deep n-wells of
stages 1 to 3 therefore sit on the higher of VDD and the input node, chosen by two minimum PMOS
switches, and a 12 by 12 um Cdn carries the well up with the input node through the switches' dead
band. With a 6 by 6 um Cdn stage 3 still reached 0.25 V (build/sim-x-E, edited netlist). Stage 0 keeps VDD.

## Boost capacitor

With 17.3 by 17.3 um boost capacitors (0.6 pF) the gate node was about a fifth of Cp and rode on
the pump node through each swing. At 12 by 12 um it is near a tenth, the current rose by 6.5 uA
and the weakest drive fell to 1.09 V. At 10 by 10 um the current rose only 0.4 uA more while the
drive fell below 1 V and the start-up slowed, so 12 by 12 um is kept.

## Stalled run

A variant with 12 by 12 um boost capacitors, the stage 4 tie and the output switch's aux gate
still on VOUT made no progress at ss after three times the usual run time (build/sim-x-B, edited
netlist) and was stopped. It was not diagnosed. The same capacitors with the n5 gate ran in the
usual time.

## Figures at the corners

Pump bench on the schematic at 8ac096a (build/sim-pump-tt, build/sim-pump-ss, build/sim-pump-ff).
Drives are the smallest boosted gate to input node voltage near the end of each transfer. The
auxiliary stress covers the auxiliary, well, n5 and deep n-well switch devices.

| figure | tt | ss | ff |
|---|---|---|---|
| iout_ua at 5.0 V | 65.2 | 54.6 | 72.0 |
| vgs_boost_min0_v to min3_v | 1.20 to 1.30 | 1.09 to 1.23 | 1.29 to 1.38 |
| vgs_boost_min4_v (output switch) | 1.70 | 1.43 | 1.94 |
| t_start_us to 4.8 V at 20 uA | 1.35 | 1.51 | 1.27 |
| dnw_fwd_max_v | 0.117 | 0.111 | 0.116 |
| vgs_max_v, vgb_max_v, vds_max_v (transfer switches) | 2.20, 3.24, 4.19 | 2.05, 3.00, 4.18 | 2.23, 3.44, 4.19 |
| vgs_aux_max_v, vgb_aux_max_v, vds_aux_max_v | 4.14, 4.02, 4.60 | 3.78, 3.68, 4.69 | 4.48, 4.35, 4.52 |

The largest drain-source figures come from the held instance in its first 20 ns, where VOUT is
held at 5.0 V while the pump nodes still sit near ground. The largest auxiliary gate figures come
from the start-up instance late in the run, where VOUT is not regulated and reaches 7.3 V at ff.

## Mismatch

Twenty mismatch samples of the pump bench at ss (build/sim-pump-mm, schematic at 8ac096a) all
finished in the usual time and gave 54.59 to 54.68 uA, a weakest drive of 1.08 V and
dnw_fwd_max_v of 0.111 V at most. Twenty iopen samples at ss (build/sim-iopen-mm) also all
finished, where 7 of 20 had stalled before. They gave -1.85 to -1.28 uA, because the clock
generator in the tree still makes non-overlapping main phases and this pump needs the overlap.
open_loop therefore waits for the new clock generator.

## Forward bias inside the deep n-well switches

The well selectors described here and in the section on wake-up were replaced by precharge diodes
on n1 to n3 (see the note on the pump node precharge), which closed this point.

The deep n-well switches of stages 1 to 3 carry junctions of their own. Their p+ diffusions on
VDD and on n1 to n3 sit in the well they choose, and the pump bench's dnw_switch_fwd_max_v takes
the largest forward voltage of these after the supply ramp. At the first fall of p1 (64 ns) Cdn1
drags the stage 1 well down with n1 faster than Mdnb1 can hold it at VDD, and the junction on VDD
reaches 1.02 V at ss and 0.84 V at ff (build/sim-pump-ss, build/sim-pump-ff, schematic at
da333c5 with the new figure). This injects into the substrate as the ps2dn junction did, so F5 is
not closed. Trial netlists at ss show the trade, and none is good enough.

| Cdn | Mdna, Mdnb W | dnw_fwd_max_v | dnw_switch_fwd_max_v | run |
|---|---|---|---|---|
| 12 by 12 um | 1 um | 0.111 | 1.02 | build/sim-pump-ss, schematic |
| 12 by 12 um | 8 um | 0.106 | 0.79 | build/sim-x-J, edited netlist |
| 8 by 8 um | 4 um | 0.157 | 0.52 | build/sim-x-H, edited netlist |
| 8 by 8 um | 10 um | 0.120 | 0.50 | build/sim-x-K, edited netlist |
| none (0.1 by 0.1 um) | 4 um | 0.290 | 0.39 | build/sim-x-I, edited netlist |

Without Cdn the stage 1 well sits in its switches' dead band while n1 rests near VDD, and the
p-well reaches 0.29 V late in the run. Wider switches do not help much, because Mdnb only turns on
once n1 is a PMOS threshold below VDD, which is after Cdn has pulled the well down.
