# Negative-output comparator first cut

These are failures of the schematic xschem/fujel_ncomp.sch, seen with benches/ncomp.sp on the
nominal corners and with 20 mismatch samples at tt (a scratch row on trip_mid_mv, run outside
signoff's configurations).

## Cross-coupled hysteresis

The first cut copied fujel_comp's load with a PMOS pair: lvt diodes of W = 2, L = 0.5 um and a
cross pair 1.4 times as wide. The PMOS pair has far less gm per current than fujel's NMOS pair,
so the hysteresis was 37 to 41 mV and the 20 mV steps took 46 to 80 ns. At ff the upper trip sat
at 20.3 mV, so the step gave no falling decision at all.

A cross pair 1.05 times the diodes brought the hysteresis to 2.9 to 4.1 mV and the decisions to
9 to 16 ns, but the mismatch samples spread the hysteresis from 0.6 to 25 mV and gave an offset
sigma of 7.5 mV. The load devices' own mismatch is larger than a 5 % ratio, and lengthening them
to L = 2 um (sigma 2.7 mV) slowed the decisions to 30 ns at ss. In the latched state the losing
node fell to 0.07 V, and most of the decision time went into lifting it back to a diode's
threshold.

The hysteresis now comes from a current of about 0.1 uA that a switch pair steers to the losing
side of the first stage (MS1, MS2, MHS). The cross pair is kept at half the diodes, which gives
gain without a latch. Over 20 samples the hysteresis stays within 4.5 to 5.1 mV.

## Offset of the loads

With the steered hysteresis and loads of W = 2, L = 2 um, the offset sigma was 3.4 to 4.3 mV.
Scratch netlists that quadrupled one group at a time showed the pair at about 2.1 mV and the first
stage's loads at about 3 mV. The PMOS mirror of the second stage added 2.5 mV at W = 2, L = 0.5 um.
A strongly inverted load's share of the offset scales with 1/L and not with its width, so the
loads became W = 1, L = 4 um (cross pair W = 0.5) at the same gate area, and the mirror lvt
W = 2, L = 2 um. The sigma is now 2.5 mV, with decisions of 12 to 14 ns at ss.

## Enable edges in the macro

The first whole fujel_neg runs (ncycle at ff with 10 uA, schematic, scratch runs in build/dev/neg of
the main tree) found three kicks past a rail at the comparator's enable and disable, each about
2.2 V across a 1.8 V device:

- enabled after the short EN pulse by a comp_en edge of 0.2 ns, enb fell as fast, MOP turned off
  and the header MH on with o2 floating, and o2 went 0.22 V below ground (c2);
- disabled by the RST_N pulse, enb rose as fast and MH's channel charge lifted vdd2 0.12 V above
  VDD (c3);
- with slower enb edges, vdd2 rose while n8, coupled to the n-well on VDD, lagged, so M6 pulled o2
  up to VDD and o1p's rise then pushed it 0.13 V above (c7).

Trials: 8 fF of MIM on o2 held it but slowed both decisions by about 5 ns, to 20.2 ns at ss (ncomp
bench, b4); long enable devices (L = 2 um) slowed enb, but comp_en's edge then coupled through
their gate capacitance and kicked enb itself 0.5 V past the rails (c4); 4.5 fF on o2 with 8 fF on
vdd2 cost 4 ns and still left 2.17 V (b7, c5). The fix has two parts. The enable inverter is fed
through two long series devices (MENPS, MENNS, 0.42 by 4 um, gates on the rails), so enb moves over
about a nanosecond without a large gate on comp_en, and M6 and M8 sit in an n-well on vdd2, so n8
follows the header. The decision times are unchanged (b9): 14.1, 14.7 and 12.7 ns rising and 12.0,
11.8 and 12.1 ns falling at tt, ss and ff.
