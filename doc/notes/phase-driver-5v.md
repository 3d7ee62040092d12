# Main phase drivers in g5v0d10v5 devices

## Cause

stress_lv failed at ff on the NMOS of the p2 driver (2.190 V at 0 uA and 2.192 V at 20 uA, pump
core extracted, whole run of d1507fe). The short bench, the cycle deck stopped at 1.75 us at ff
(`signoff sim` of a scratch copy, pump core extracted), shows the event at 1.3725 us. p1 rises in
0.25 ns while p2 holds high. n1 steps from 2.0 to 3.5 V and n3 from 1.7 to 3.2 V. The p-wells
pw1 and pw3 sit on the lower nodes n2 and n4 at that moment, so Cmid1 and Cmid3 carry the step
into n2 and n4, which rise 0.26 and 0.30 V, and through Cp2 and Cp4 into p2. The charge is about
2 x 0.5 pF x 1.5 V, or 1.5 pC in 0.3 ns, a current near 5 mA, and the 90 um PMOS of the p2 driver
(about 35 ohm at ff) lets p2 rise to 2.19 V. One overlap earlier the same happens to p1 through
stages 2 and 4 (2.13 V at 1.3127 us). The lift repeats at every start that finds the pump nodes
spread, so after each wake-up and after the EN and RST_N pulses.

The charge ends on the output node whichever way it flows, through the well switch or the
junction, so stronger well switches do not change it. A wider driver PMOS lowers the hold
resistance, but the same device also sharpens the edge that makes the current, which is why the
third recorded attempt (PMOS at 135 um) only reached 2.165 V.

## Fix

The last stage of the p1 and p2 drivers and the first inverter of their sense chains are
g5v0d10v5 devices, so no 1.8 V device has a terminal on a main phase. The phases may still be
lifted past VDD by the pump, which the 5 V devices carry with several volts to spare. The 1.8 V
predriver sees only the supply.

| device | before | after |
|---|---|---|
| driver PMOS (M70, M110) | pfet_01v8_hvt 90 um, L 0.15 | pfet_g5v0d10v5 360 um, L 0.5 |
| driver NMOS (M69, M109) | nfet_01v8 24 um, L 0.15 | nfet_g5v0d10v5 120 um, L 0.5 |
| predriver (M67/M68, M107/M108) | 3 / 12 um | 12 / 48 um |
| first predriver (M65/M66, M105/M106) | 0.5 / 2 um | 2 / 8 um |
| first sense inverter (M81/M82, M121/M122) | 1.8 V, 0.42 / 0.84 um, L 0.5 | g5v0d10v5, 0.84 / 2 um, L 0.5 |

The 5 V PMOS gives about a quarter of the current of the 1.8 V one per micron at ss, so the
driver is sized for the edges of the old one at ss. A smaller driver stretched the chain from a
clock edge to the next boost, which is nearly the whole half period at ss (see below).

The p gates now take the first stage of the boost sense chain (b1_x1, b2_x1) in place of its third
stage, and the third stages are gone. That inverter is skewed (NMOS 0.84, PMOS 0.63 um) with 18 fF,
so a rising boost is seen early and a falling one late.

## Results

The figures of the whole macro are in the README. On the short bench at ff, v_lv_max_v fell from
2.1915 V (p2 driver, tree of 2963e63) to 2.0846 V (circuit of 5836e6b), now set by the comparator's
bias node at enable. p1 and p2 still reach 2.10 V at ff, on 5 V devices only.

The open-loop current at ss over 20 mismatch samples is 47.57 to 47.68 uA in the whole run of
a576818 (pump core extracted), against 47.53 to 47.67 uA in the whole run of d1507fe.

## Failures on the way

All on the clock generator's schematic with the pump core extracted.

- With the PMOS at 200 um, the NMOS at 60 um and the old predriver, the ff stress was met, but at
  ss the chain from a clock edge to the next boost grew by about 2.7 ns, and iopen fell to
  45.57 uA. clkphase (then with its MIM load) still passed, but b1 had vanished from some windows
  at ss without the boost margin seeing it.
- With the PMOS at 300 um the boosts came back, but b1 now ended only 0.30 ns before p2 rose at ss
  (boost margin 0.297 ns), because the gclk edge cut it short.
- At 360 and 120 um the edges matched the old driver at ss, and iopen reached 47.38 uA, but the
  b2 pulse at ss ended before its three-stage sense chain had seen it rise. p1 started to rise
  while b2 was high, stopped at 0.55 V and crowbarred its driver (boost margin 0.21 ns). The
  one-stage boost sense removed that race and gave b1 and b2 4.4 and 3.9 ns above 90% at ss
  (3.0 and 2.4 ns before), but left 1.005 ns of margin at ff, where the boost now fell only just
  ahead of the next phase.
- A skewed first boost stage with a 0.42 um PMOS gave 1.30 ns at ff, but held p2 up at the stop
  at ss until it read 0.048 V at the start of the rest window, and its stronger NMOS kicked b1_x1
  0.12 V below ground at ff (2.10 V across xm94). The PMOS is 0.63 um and the node carries 18 fF.
