# Clock generator nodes past the rails

## Cause

Row stress_lv failed inside the clock generator at ff (1.98 V, 85 C), with 2.408 V on xm94 and
xm96, the first two stages of the b1 sense chain. The boost line itself was not the main cause.
In the iopen bench at ff (schematic, VOUT held at 5.0 V) b1 went only to -0.17 V, pulled down
through Caux while its driver held it low, but the node b1_x1 behind it went to -0.43 V at the
0.15 ns fall of b1. The sense chains used L = 1 inverters, each loaded by the next L = 1 gate
only, so a large share of the channel charge of each stage was coupled into a node of about
15 fF. The same run showed:

| node | lowest (V) | highest above VDD (V) |
|---|---|---|
| b1_x1, b2_x1 | -0.43, -0.40 | 0.37, 0.35 |
| p1_x1, p2_x1 | -0.30, -0.25 | 0.36, 0.35 |
| second and third stages (p1s, b1s, p1_lo, b1_lo and phase 2) | -0.22 | 0.22 |
| p1_n1 to p1_n3, p2_n1 to p2_n3 | -0.34 | |
| b1_nm, b2_nm | -0.13 | |
| b1, b2 | -0.17, -0.14 | 0.05, 0.04 |
| en_l | | 0.08 |

The p gate stack nodes floated near ground while b2_lo (b1_lo) fell, and the fall pulled them
down until the junctions clamped. The b gate node b1_nm (b2_nm) did the same when p2_lo (p1_lo)
fell.

## Fix

- The sense chain devices are at L = 0.5, and every chain node carries a 12.5 fF MIM capacitor
  (2.5 by 2.5 um). The chains then have about the former delay, with a third of the coupling.
- The gates that fall while a stack node floats are moved to the top of their stacks (b2_lo in
  the p1 gate, p2_lo in the b1 gate, and their mirrors). The node below is then charged high
  when that gate falls. The bottom nodes p1_n3 and p2_n3 carry 18 fF.
- The final NMOS of each boost driver is 36 um (from 18) with the stage before it at 5 and 12 um,
  which holds b1 and b2 within 0.09 V of ground.
- en_l and en_h carry 8 fF against the kick of the CLK edges.

## Results

Commands, on the schematic:

    signoff sim signoff/fujel.toml clkphase --corner tt --out build/sim-clk
    signoff sim signoff/fujel.toml clkphase --corner ss --out build/sim-clk-ss
    signoff sim signoff/fujel.toml clkphase --corner ff --out build/sim-clk-ff
    signoff sim signoff/fujel.toml iopen --corner ss --samples 0 --out build/sim-iopen

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| overlap_ns | 2.12 | 3.54 | 1.15 | 1 or more |
| boost_margin_ns | 2.11 | 3.45 | 1.48 | 1 or more |
| rest_max_v | 2.0e-6 | 8.0e-3 | 2.6e-8 | 0.1 or less |
| pulses_after_trip | 0 | 0 | 0 | 1 or less |
| idd_run_ua (running without a stop) | 58.4 | 49.6 | 68.3 | |
| idd_stop_ua | 0.30 | 0.36 | 0.28 | |

The MIM loads add about 10 uA to idd_run_ua, which the skip duty divides in regulation.

The cycle bench on this version (`signoff sim signoff/fujel.toml cycle --corner C --at
iload=I --samples 0 -j 1`, schematic, with the pump of the note on the output stage deep n-well)
still missed stress_lv, now outside the sense chains:

| run | v_lv_max_v | device and node |
|---|---|---|
| ff, 0 uA | 2.237 | xm17, input latch: stack node lk_n at -0.28 V at 11.76 us |
| tt, 10 uA | 2.120 | xm26, input latch: stack node hk_p above VDD at 9.09 us |
| ss, 20 uA | 1.911 | the `above` receiver |

## Failures on the way to the first fix

All from scratch copies of the iopen and clkphase decks with netlists edited to match, unless
named otherwise.

- L = 0.5 with 32 fF on every chain node (and the boost NMOS at 45 um) brought the chain nodes
  within 0.06 V of the rails at ff, but the stack nodes remained (p1_n1 at -0.19 V, 2.17 V on
  xm61). The chains were 1.6 times slower than before at ff.
- With 32 fF and with 24.5 fF loads the chains were so slow at ss that b2 rose only at the end of
  window 2, never reached the first sense threshold, and p1 rose at once (boost margin 0.08 ns,
  overlap -9.9 ns at ss). 18 fF with the boost NMOS at 45 um still left b2 rising too late at ss
  (boost margin 0.10 ns), because the larger NMOS gate slowed the stage before it. The final
  12.5 fF loads and the 36 um NMOS with its 5 and 12 um predriver meet every row.
- At ss b1 is now above 90% for 2.9 ns of each window (5.6 ns before), because the faster b
  drivers do not make up for the sense chains, which are a little slower there. The pump still
  delivers 49.8 uA into 5.0 V in iopen at ss.

## Second attempt: input latch stack nodes

The input latch's clocked inverters have their CLK device next to the output and their data device
next to the rail. When the data device is off, the stack node between them floats, and a CLK edge
kicks it past the rail through the CLK device. Each of the eight stack nodes (lo_p, lo_n, lk_p,
lk_n, hi_p, hi_n, hk_p, hk_n) now carries 8 fF (MIM, 2 by 2 um), the p-side ones to VDD. The NAND
stack node gclk_m, kicked 0.17 V below ground by the CLK fall while en_l is low, carries the same.

| run | v_lv_max_v | device and node |
|---|---|---|
| ff, 0 uA | 2.231 | xm109, the p2 driver's NMOS: p2 at 2.231 V at 7.493 us |
| tt, 10 uA | 1.992 | met |
| ss, 20 uA | 1.919 | met |

The p2 overshoot comes at the first overlap after each wake-up (1.37 us and 7.49 us at ff; in
regulation p2 stays below 2.03 V). The nodes start from their precharge levels, n1 above n2, so
the switched p-well of stage 1 sits on n2. When p1 rises, n1 jumps 1.6 V in 0.2 ns and Cmid1 (16
by 16 um, p-well to n1) drives that edge through the p-well switch into n2, and Cp2 carries it to
p2 faster than the 90 um PMOS of the p2 driver can return it to VDD.

## Third attempt: Cmid and the p driver

Short runs (the cycle deck stopped at 1.75 us at ff, netlists edited, scratch) gave for p2's peak:
2.205 V as built, 2.077 V with Cmid1 to Cmid4 at 2 by 2 um, 2.109 V at 6 by 6 um, 2.133 V at 8 by
8 um, 2.165 V with the final PMOS of p1 and p2 at 135 um, 2.208 V with its predriver halved, and
2.082 V with Cmid at 6 by 6 um and the PMOS at 135 um together. That pair, with 8 fF on the timer
outputs tl_b and th_b (kicked 0.11 V below ground by their L = 1 inverters), went into the
schematic. The whole runs then failed elsewhere:

- cycle at ss (20 uA) and ff (0 uA) stopped with "timestep too small" at node p2_d1 near 5.6 and
  5.8 us, after the 0.2 us EN pulse;
- clkphase at ss missed phase_rest_low with 0.275 V (0.216 V with the PMOS back at 90 um and the
  timer caps kept, 0.010 V with the timer caps at 2 fF or removed);
- cycle at tt gave dnw_fwd_max_v 0.256 V (0.033 V with Cmid at 16 by 16 um), and the pump bench
  at ss 0.417 V on stage 4, because the smaller Cmid lets the p-wells lag their deep n-wells.

Cmid and the drivers are back as they were, and the timer outputs carry no cap. The gclk_m and
input latch caps stay.

## Where the row stands

Whole-run figures are in the README. The whole run of 29f3d47, after the second attempt, gave
2.232 V at ff; the whole run of be09006, on the final circuit, gives 2.233 V at ff with 20 uA
(schematic, p2 driver at the first overlap after a wake-up). With the pump core extracted, the CI
run of 8531306 gives 2.193 V at ff with 20 uA, and stress_lv stays in `signoff/pending` with that
figure. A fix needs the stage's p-well edge kept out of the
next node at the first overlap, for example a bulk switch that is slower to hand the well to the
lower node, or a p driver with lower output resistance at the top rail and a predriver scaled to
it; neither has been built or run.
