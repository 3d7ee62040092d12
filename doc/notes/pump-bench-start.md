# Pump bench start-up: the macro's own order

The pump bench's start-up instance missed the deep n-well row at the crossing of slow transistors
with low passives (ss, 1.62 V, -40 C): 0.303 V against 0.3 V (make crossings on 9d6908a), and
0.338 V at the locked ss corner (pump bench on the tree of 9ecdec6, extracted). The whole macro at
the same crossing stayed at 0.037 V.

## Cause

The bench started p1 21 ns after the end of its supply ramp. The macro never does: after EN the
sequencer counts 16 clocks (640 ns) before clk_en, and only then does p1 rise, with p2 after it.
In that time Mpc1 to Mpc4 lift the pump nodes by a diode each; at ss n4 reaches 0.66 V by 600 ns
and 0.98 V in the cycle bench, whose EN rises 0.5 us after its supply. The bench gave n4 21 ns.
The first transfers into the empty VOUT leave n4 near VOUT, and when p2 first falls n4 is pushed
below ground, which forward biases the substrate into n4's deep n-well until Mpc4 catches it; the
less n4 was precharged, the further it goes. The edges were not the cause: the macro's phases
fall from 80% to 20% in 0.2 to 0.4 ns, as fast as the bench's.

## Fix

- benches/pump.sp starts the phases at 681 ns, the settle count after the supply ramp, in the
  macro's own order (p1 first, its boost 4.5 ns later, p2 20 ns after p1, with a 2 ns overlap at
  each swap). t_start_us now counts from p1's first rise. The deep n-well figure at ss became
  0.272 V and at the crossing 0.222 V (extracted, old pump sizes); n4 still dips to -0.27 V at ss
  when p2 first falls (0.45 V on VOUT), 2 ns after the edge.
- The lower strays of the pump that the open-loop note describes let n4 swing further when p2
  falls, which took the figure to 0.346 V at ss (schematic). Mpc4 is now 24 um in two fingers in
  place of 8 um: 0.236 V at ss on the schematic, for 0.04 uA of open-loop current at the crossing.

The row stays at 0.3 V. Its figures at the corners and crossings are in the datasheet.
