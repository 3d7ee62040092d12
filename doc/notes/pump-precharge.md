# Pump node precharge and the power-down path

Each pump node n1 to n3 now has a diode-connected g5v0d10v5 NMOS (Mpc1 to Mpc3, W = 8 um,
L = 0.5 um) from VDD, placed in the substrate outside the stages' deep n-wells. The diodes bring
the nodes to VDD less a threshold before the clock starts and catch them when they fall at
wake-up, so the deep n-wells of stages 1 to 3 are tied to their input nodes again. The PMOS well
selectors Mdna and Mdnb and their Cdn are gone with the forward bias of their own p+ junctions. In
regulation the nodes sit above VDD and the diodes are reverse biased.

The gates of stages 3 and 4 bleed to their p-wells (Rbleed3 to pw3, Rbleed4 to pw4) in place of
their input nodes, and Mpre3 and Mpre4 are removed. At a clock stop in regulation the p-well is the
lower node, which is the input node, so nothing changes there. In power-down, with VOUT
discharged and n3 held near VDD by Mpc3, the two last switches then have no gate-source voltage,
where before they were diodes in series from n3 to VOUT.

## Start-up

At wake-up each node dumps into the empty next stage while its phase is high and is pulled down
by the full phase swing when the phase falls. The diode cannot follow a 0.5 ns edge, so the dip
is set mostly by the level the node starts from. Stage 3 at ss is the worst case (n3 at the second
fall of p1, 104 ns). Stages 1 and 2 keep Mpre and their bleed to the input node, because without
Mpre1 and Mpre2 the early transfers into n3 are weaker and its dip deeper.

## Trials

Pump bench at ss on edited netlists unless marked, with the power-down current from an operating
point at ff (85 C, 1.98 V) with the phases low and VOUT held at 0 V (scratch deck, and the bench's
new power-down instance for the schematic). The deep n-wells of stages 1 to 3 are on their input
nodes in every row but the first.

| variant | run | dnw_fwd_max_v | iout_ua | t_start_us | current into VOUT at ff |
|---|---|---|---|---|---|
| PMOS well selectors with Cdn | schematic at da333c5, figures from the note on overlapping phases | 0.111 (1.02 in the selectors) | 54.6 | 1.51 | 200 nA |
| Mpc1 to Mpc3 at W = 2 um | build/sim-y-A | 0.256 | 54.5 | 1.51 | 1930 nA |
| the same on n1 to n3, gated by the opposite phase, all gates bled to the p-well | build/sim-y-B | 0.372 | 54.6 | 1.55 | 12.6 nA |
| diodes at W = 2 um, all gates bled to the p-well, no Mpre1 to Mpre4 | build/sim-y-D | 0.386 | 54.6 | 1.63 | 0.9 nA |
| as above with diodes at W = 8 um | build/sim-y-G | 0.287 | 54.6 | 1.63 | 0.9 nA |
| diodes at W = 2 um, stages 3 and 4 bled to the p-well, no Mpre3 and Mpre4 | build/sim-y-F | 0.255 | 54.5 | 1.55 | 0.9 nA |
| as above with diodes at W = 8 um | build/sim-y-H | 0.153 | 54.5 | 1.51 | 0.9 nA |
| the last row in the schematic | build/sim-pump-ss, schematic | 0.153 | 54.5 | 1.51 | 1.1 nA |

The plain diodes without a change to the bleed (second row) pass at ss but open a path of three
diode drops from VDD through Mpc3, Mpass3 and Mpass4 into a discharged VOUT, 1.9 uA at ff against
about 0.3 uA for the pump, switches and divider together. Even as landed the five transfer
switches formed such a chain of 200 nA. With all gates bled to their p-wells but Mpre kept, the
chain runs through Mpre, Rbleed and the p-well switch of each stage instead (100 nA). A precharge
on n4 was not needed, because stage 4 has its deep n-well on VOUT and n4 ties no deep n-well, and
it would have shortened the path to VOUT to one switch.

## Figures at the corners

Pump bench on the schematic (build/sim-pump-tt, build/sim-pump-ss, build/sim-pump-ff). ipd_na is
the current from VDD into VOUT held at 0 V with the phases low. The auxiliary stress now covers the
precharge diodes, whose drain-source voltage is n3 less VDD.

| figure | tt | ss | ff |
|---|---|---|---|
| iout_ua at 5.0 V | 65.0 | 54.5 | 71.6 |
| vgs_boost_min0_v to min3_v | 1.13 to 1.30 | 1.07 to 1.23 | 1.20 to 1.38 |
| vgs_boost_min4_v (output switch) | 1.65 | 1.39 | 1.89 |
| t_start_us to 4.8 V at 20 uA | 1.31 | 1.51 | 1.23 |
| dnw_fwd_max_v | 0.104 | 0.153 | 0.089 |
| ipd_na | 0.02 | 0.002 | 1.14 |
| vgs_max_v, vgb_max_v, vds_max_v (transfer switches) | 2.10, 3.21, 4.18 | 1.93, 2.92, 4.18 | 2.16, 3.41, 4.19 |
| vgs_aux_max_v, vgb_aux_max_v, vds_aux_max_v | 3.11, 3.12, 4.60 | 2.85, 2.85, 4.70 | 3.39, 3.41, 4.52 |

Twenty mismatch samples of the pump bench at ss (build/sim-pump-mm, schematic at f00e5a7) all
finished in the usual time and gave 54.39 to 54.48 uA, a weakest drive of 1.06 V, a start-up of
1.51 us and dnw_fwd_max_v of 0.148 to 0.157 V.

The cycle bench has not been rerun. It starts the clock from the power-down operating point with
the supply already up, so every node is precharged before the first phase, which is easier than
the pump bench's start 21 ns after a 20 ns supply ramp.

## Later change

The output stage's deep n-well on VOUT and the stage 3 bleed to pw3 each stopped a cycle run. The
deep n-well of stage 4 is now on n4 with a fourth precharge diode Mpc4, and Rbleed3 and Mpre3 are
back on n3; see the note on the output stage deep n-well and the stage 3 bleed.
