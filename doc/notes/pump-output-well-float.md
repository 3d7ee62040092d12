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

## First fix, withdrawn

Rwell4 (res_high_po, W = 0.35 um, L = 400 um, about 400 kOhm at tt) tied pw4 to VOUT. Single
runs at ss (20 uA), tt (10 uA) and ff (0 uA) finished, but the whole signoff run of b2d6e3f
stopped three runs in skip regulation with no load: tt at 3.633 us, ss and pdstop at ss at
3.708 us, again naming p2_d1. In a skip stop VOUT was 4.94 V and n4 4.27 V, again within a
threshold, and Rwell4 pulled pw4 to 4.54 V, 0.27 V above n4 and its deep n-well. A resistor to
either node of a cross-coupled well switch floats the well past the other node in the dead zone.

## Fix

The well is left to its switches, and nothing charges it: Rbleed4, the output switch's gate bleed,
goes to VSS through res_xhigh_po (W = 0.35 um, L = 400 um, about 3 MOhm at tt, 1.7 uA at 5 V)
in place of pw4. g4 then falls below n4 and VOUT whenever the clock stops, so the output switch
stays off, and in power-down no diode path leads from the precharged n4 into VOUT.

At L = 800 um (5.9 MOhm) the whole run of 466dfde missed pd_clock_stopped_current at ff with
3.34 uA: g4 took microseconds to fall after EN fell, and the output switch passed current from
the precharged n4 into VOUT (vout_pd_mv 95 at ff, against 0.07 before). At L = 400 um the pdstop
decks (scratch) give 0.78 uA and 0.11 mV at ff, 0.73 uA and 0.17 mV at ss.

The runs at L = 800 um, edited netlists (scratch): tt with 0 uA to 4.2 us, ss with 0 uA to 4.2 us, ss with
20 uA to 7.3 us and sample 5 of tt to 16 us all ran through, with dnw_fwd_max_v 0.027 to 0.029 V.
The pump bench at ss gives iout_ua 53.6 (54.2 before) and dnw_fwd_hold_v 0.032 V (0.230), iopen at
ss 49.4 uA. The whole run's figures are in the README.
