# Level shifter for the discharge switch: first cuts

These results are from the schematics of fujel_nshift and fujel_ndis, simulated with
benches/ndis.sp.

## Hardest flip

The latch is hardest to flip with VNEG at -3.45 V, not at 0 V. With VNEG deep the latch NMOS
that holds the low output has VDD - VNEG (about 5 V) on its gate, while the pull-up PMOS still
has only VDD. At ss, 1.62 V and -40 C a pull-up of 2/0.5 against a latch of 0.42/2 took 1.7 us
to flip at VNEG = -3.45 V and 2 ns at VNEG = 0 V. The pull-ups are 4/0.5 and the latch 0.42/4,
which flips in a few nanoseconds at every corner at both VNEG levels.

## Overshoot past 5.5 V

The first cut with the expected structure (one minimum inverter, no keepers) put 5.65 V between
gate and source at tt (ndis, tt, vgs_5v_max_v) with VNEG held at -3.45 V. The released high
output floats while the other output swings 5 V, and charge through the latch NMOS gate and
the pull-up's gate-drain capacitance lifted it 0.35 V above VDD. The high output drives the
discharge switch's gate and the latch's other gate, so both saw it.

Two changes bring it to 5.48 V at ff (run build/dev/run6):

- a cross-coupled pair of PMOS keepers (2/0.5) from VDD holds the high output while the other
  one swings, because its gate is then at VNEG;
- both pull-up gates are driven by inverters with a long series device on each side, which
  slow their edges to about 1 ns.

Long input devices (L = 2) slowed the edges as well, but a 200 ps input edge kicked their
output 0.4 V past the rails through the gate-drain capacitance, and the 1.8 V devices then saw
2.39 V at ff (ndis, ff, v_lv_max_v).

## Open points

The margin is small: 5.48 V against 5.5 V and 2.02 V against 2.1 V at ff, both set by the
edge rates. The output load in the bench is the discharge switch on out and 20 fF on out_b for
the divider switch's gate, which is not drawn yet. The discharge switch (5/1) reaches VSS with
large margin and could be made smaller to lighten the shifter's load.
