# Clock generator with overlapping main phases

## Design

The input latch, the en_h flop, the gated clock gclk and the two stop timers are those of the
first cut. The two NOR latches still give non-overlapping outputs n1 and n2, and each window of
the pump is the time one of them is high. The main phases are the inverted latch outputs, so p1
is high whenever n2 is low and the non-overlap gap of the latches becomes the overlap of p1 and
p2.

Each main phase comes from one complex gate ahead of its tapered driver. For p1 the gate is

    p1 = (not n2) and (not b2) and run and (gclk or p1s), or b1s

and p2 is its mirror with gclk_b. The terms work as follows:

| term | purpose |
|---|---|
| not n2 | p1 falls when window 2 opens |
| not b2 (b2_lo, three stages) | p1 rises only after b2 is down |
| run | NOR of stop1 and stop2, takes every main phase low when the clock stops |
| gclk or p1s | p1 may rise only while gclk is high, and then holds itself, so after a stop only the phase of the first window rises |
| b1s (two stages) | p1 stays up until b1 is down, also at a stop |

Latch n1 rises once gclk is high and p1 is sensed high through three inverters (p1_lo), so p2
falls only after p1 is up. The sense inverters are at L = 0.5 with 12.5 fF on every node, which
replaced the first L = 1 chains (see clkgen-lv-stress.md). The inverter from n2 to the p1 gate has its NMOS at L = 0.5, which
delays the fall of p1 and adds to the overlap. b1 is n1 and p2 sensed low through three stages
(p2_lo), so b1 rises after p2 is down and falls with n1, and p2 then waits for b1_lo.

When the clock stops, stop1 or stop2 pulls run low and the latch it acts on. Each boost phase
falls with its latch, and each main phase falls once its own boost is down. The first window
after every start has no overlap before it (no lead-in).

## Results

The figures below are those of the first version with L = 1 sense chains. clkgen-lv-stress.md
gives the current ones.

Bench clkphase on the schematic, with 6.5 pF on p1 and p2 and 2.5 pF on b1 and b2
(cap_mim_m3_1), one corner a run:

    signoff sim signoff/fujel.toml clkphase --corner tt --out build/sim-clk
    signoff sim signoff/fujel.toml clkphase --corner ss --out build/sim-clk-ss
    signoff sim signoff/fujel.toml clkphase --corner ff --out build/sim-clk-ff

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| overlap_ns | 1.90 | 2.64 | 1.20 | 1 or more |
| boost_margin_ns | 1.99 | 2.89 | 1.57 | 1 or more |
| rest_max_v | 1.9e-6 | 1.0e-3 | 3.8e-8 | 0.1 or less |
| pulses_after_trip | 0 | 0 | 0 | 1 or less |
| idd_run_ua (running without a stop) | 48.6 | 39.6 | 58.6 | |
| idd_stop_ua | 0.30 | 0.36 | 0.28 | |
| b1 high above 90% (ns) | 10.4 | 5.6 | 12.4 | |

The last row is the width of one b1 pulse after 200 ns, from a short run of the same deck
outside signoff. It is the time a transfer switch is driven, which the pump needs at ss.

The overlap is counted between the 90% points of the two edges at every swap. The boost margin
is the smallest of three, all at 10% points of the boost: its rise after the other main phase
has fallen to 10%, its fall before the other main phase rises to 10%, and its fall before its own
main phase falls to half. A boost that rises while its own phase is below half or the other is
above 10% fails the figure outright. At ff the smallest margins are the fall of b ahead of its own
phase at the three stops (1.57 ns) and the fall of b ahead of the other phase's rise (1.68 ns at
every swap, in the run before the last change).

idd_run_ua is taken with the clock running all the time and the charge into the load capacitors
taken out. In regulation the clock runs only at the skip duty, so the share against the 30 uA
budget is smaller, and the cycle bench gives it.

With the pump of the main branch unchanged, iopen at ss gives 16.2 to 16.9 uA into 5.0 V in 19
of 20 mismatch samples (`signoff sim signoff/fujel.toml iopen --corner ss --out
build/sim-iopen-ss`, schematic). Sample 6 stopped at 23 ns on a timestep too small at the well
diode xddn2 of the pump, so the row is not measured. The first cut gave about 6 uA there.

The planted fault tests/faults/clkgen_rest_high.patch ties the run input of the p2 gate to VDD.
p2 then stays high after the gated stop and when CLK stops low, and rest_max_v reads 1.8 V at tt
and 1.62 V at ss (build/sim-fault and build/sim-fault-ss in a patched copy of the tree).

## Failures on the way

All figures below are from clkphase at tt on the schematic unless a corner is named.

- The inverted latch outputs were first named n1_b and n2_b, which are already the inner nodes
  of the NOR latches' PMOS stacks. Both main phases stood at 1.8 V with n1 and n1_b at 1.38 V,
  and the supply drew 154 uA. They are now n1_inv and n2_inv.
- With the first cut's L = 0.5 sense inverters the overlap was 0.76 ns and the boost margin 1.03 ns
  (build/sim-clk), because three fast stages fire at the 50% point of p1, before p1 has reached
  90%. At L = 1 the overlap became 1.80 ns at tt and 1.11 ns at ff. Two stages at L = 1.5 gave
  2.07 ns at ff but stretched the chain at ss so far that b2 rose only 1.4 ns before window 2
  closed and p1 rose before b2 was down (boost margin -0.29 ns, build/sim-clk-ss). The chains
  are back at L = 1 and the slow n_inv NMOS adds the overlap instead.
- With run as the only gate, both main phases rose together after each start (a lead-in). b1
  then rose while p2 was still high, because p2_lo_d still showed p2 low from the rest state.
  The bench flagged all four starts.
- Making n1 also wait for p2_lo_d to go low did not fix this, because p2_lo_d rises again once
  p2 falls. The latches oscillated with a period of about 9 ns, with an overlap of -6.85 ns and three pulses
  after the trip. The gclk term in the p gates replaced it, so only the phase of the first window
  rises after a start.
- Holding each main phase with the fourth stage of its boost chain kept p2 at 0.256 V at ss
  307 ns after the gated stop, the start of the rest window (build/sim-clk-ss). The hold now
  takes the second stage (b1s, b2s) and the rest is 0.001 V at ss.
- With the boost gates on five-stage taps (p1_lo_d, p2_lo_d) b1 was high for only 3.7 ns above
  90% at ss (9.0 ns at tt, 11.3 ns at ff), because the whole chain from a gclk edge to the boost
  rise is in series with the window. The boost gates now take the three-stage taps, which gives
  5.6 ns at ss while the rise margin at ff stays above the other margins (2.52 ns before).
