# Floating output-stage p-well after a power-down

## Failure

The whole signoff run of 50db6ee (schematic) stopped two cycle runs with "timestep too small":
ss with 20 uA at 6.908 us and mismatch sample 5 at tt at 15.539 us, both naming node p2_d1 of the
clock generator, where nothing switched. Earlier runs had stopped at the same node (samples 2 and 4
at tt at 15.55 us in the run of 29f3d47).

The raw file of the ss run, written up to the stop, shows the pump's output stage after the RST_N
pulse: VOUT 0.32 V, n4 0.55 V, g4 1.02 V and pw4 0.87 V and rising. n4 and VOUT were within a
threshold of each other, so both cross-coupled well switches (Mbulka4, Mbulkb4) were off, and
Rbleed4, which returns g4 to pw4, charged the floating well above both of its diffusions and 0.32 V
above its deep n-well on n4. The same happens after EN falls, once the discharge switch has taken
VOUT to within a threshold of the precharged n4.

## Trials

The ss deck stopped at 7.3 us, netlists edited (scratch, 8 runs side by side):

| variant | result |
|---|---|
| as built | stopped at 6.888 us, node p2_d1 |
| 8 fF on p1_d1 and p2_d1 | stopped at 6.824 us, node p2 |
| pw4 to VOUT through res_high_po W = 0.35, L = 400 (about 400 kOhm) | ran to 7.3 us; pw4 0.35 V at 7.3 us with n4 0.70 V; dnw_fwd_max_v 0.246 at 5.2 us |
| pw4 to VSS through the same resistor | ran to 7.3 us; dnw_fwd_max_v 0.029; but 12 uA from the well at 5 V in regulation |

The same variants on sample 5 of tt stopped at 15.7 us: the caps on p1_d1 and p2_d1 stopped at
15.544 us (node p2); the other three ran through, the unchanged netlist included, because the
shorter stop time changes ngspice's steps.

## Fix

Rwell4 (res_high_po, W = 0.35 um, L = 400 um, about 400 kOhm at tt) ties pw4 to VOUT. Where a
well switch is on it carries little: about 1.9 V across it while p2 is low, about 2 uA back into
n4 for half of each period. To VSS it would draw 12 uA from the output.

## Runs

On the schematic, one corner a run (`signoff sim signoff/fujel.toml BENCH --corner C --samples 0
-j 1`), before (whole run of 50db6ee, or the runs of the note on the frozen clock) and after:

| run | figure | before | after |
|---|---|---|---|
| cycle, ss, 20 uA | finished | stopped at 6.908 us | yes |
| cycle, ss, 20 uA | vout_mean_v, t_wake_us, dnw_fwd_max_v | 4.966, 2.305, 0.178 (29f3d47) | 4.958, 2.306, 0.208 |
| cycle, ss, 20 uA | idd_pd_ua | 0.62 (29f3d47) | 1.33 |
| cycle, tt, 10 uA | vout_mean_v, idd_reg_ua, ripple_mv | 5.010, 131.2, 270.8 | 5.018, 129.8, 301.1 |
| cycle, ff, 0 uA | vout_mean_v, dnw_fwd_max_v, idd_pd_ua | 5.023, 0.220, 0.65 | 5.034, 0.116, 0.66 |
| iopen, ss | iout_ua | 50.1 | 49.8 |
| pump, ss | iout_ua, dnw_fwd_stage4_v, ipd_na | 54.4, 0.343, 0.004 | 54.2, 0.342, 0.004 |

At ss the power-down current rises by 0.7 uA: n4, precharged from VDD, now reaches VOUT through
Maux4, Rbleed4 and Rwell4 in series, and the discharge switch takes it. At ff, the corner of the
pd_current row, it is unchanged.
