# Negative divider: step settling against turn-on

fujel_ndiv is a 5.6 MOhm res_high_po divider from VREF to VNEG (10 segments of 160 um above vmid,
25 below) with MIM capacitors from vmid to VNEG (Cneg) and from vmid to VSS (Cgnd). The figures
below are from the ndiv bench on the schematic, nominal, in build/dev of the ndiv worktree.

## First cut

With Cneg of 10 units of 5 by 5 um and Cgnd of 22 units, vmid overshot a 50 mV step of VNEG by
3.7 to 4.0 mV (expressed at VNEG) and took 28, 35 and 23 ns at tt, ss and ff to come within
2 mV (settle_ns, run1 and run2), against an aim of well under one 40 ns pump period. The lag on
the -1.5 V/us ramp was 0.8, 5.0 and -7.6 mV (lag_mv), so the capacitors balance the resistors.

The overshoot comes from the legs' own capacitance to VSS, about 6 fF a segment. A ramp sees each
leg as its resistor with half its capacitance at each end and a sixth of it, negative, across it,
and Cgnd is trimmed for that (22 units is 2.5 times Cneg less about 3 units). Just after a step
the inside of the lines has not moved yet, so the capacitors alone set vmid, and it goes about
8% too far. The error then decays with the lower leg's own time constant of some tens of ns.

## Larger capacitors

Scaling both capacitors shrinks the overshoot, but vmid then takes longer to reach its value
after the switch closes. The switch steps the top of the divider from 0 V to VREF with VNEG
still at 0 V, and vmid follows with the legs in parallel (1.14 MOhm) times Cneg and Cgnd. Until
it gets there the comparator trips early, so VNEG can first reach -2.85 V only once vmid is at
95% of its value (on_t95_us, added to the bench for this).

| Cneg, Cgnd (units) | settle_ns tt, ss, ff | lag_mv tt, ss, ff | on_t95_us tt, ss, ff | run |
|---|---|---|---|---|
| 10, 22 | 28.5, 35.0, 22.7 | 0.8, 5.0, -7.6 | 6.1, 7.6, 4.8 | run6 |
| 12, 27 | 18.4, 23.0, 14.5 | 0.4, 3.3, -6.9 | 7.4, 9.2, 5.8 | run_alt12 (netlist edited) |
| 24, 57 | 1.0, 1.0, 1.0 | -0.5, -1.5, -4.3 | 15.1, 18.8, 11.8 | run5 |

The wake-up row allows 10 us from EN, which also holds the synchroniser and the 16-cycle settle
count, so 24 and 57 units fail it by far and 12 and 27 leave nothing at ss. The cell keeps 10 and
22 units. The remaining overshoot errs towards an early trip by about 8% of one transfer and is
gone within a few periods, while the ramp lag, which sets the loop's overshoot, is a few mV.

## Trim sensitivity

Cgnd cannot be moved far to trade lag for settling. With 10 units of Cneg, 21 units of Cgnd gave
lag_mv 56.7 and settle_ns 2.3 at tt, and 23 units gave -57.1 and 92.2 (run_altg21, run_altg23).
The trim offset of about 3 units is fixed by the poly, Cw1 and the comparator gate, not by the
capacitors, so it stays 3 units at any size, and the comparator's input capacitance must be
checked against the 10 fF assumed here once it is drawn.

## Capacitor across the upper leg

The trade above came from the capacitor on VSS, which held vmid at 0 V when the switch closed.
Across the upper leg (vmid to the switch's side of the leg) it is the same AC ground in
regulation, because the closed switch ties that node to VREF, but the switch's own step then
reaches vmid through the capacitive divider in the legs' ratio, so vmid starts at its resistive
value. With 24 units of Cneg and 57 across the upper leg, the ndiv bench on the schematic
(build/dev/neg/d1 in the main tree, nominal) gives on_t95_us 0.09, 0.40 and 0.04, settle_ns 10.2,
11.0 and 9.1, and lag_mv -7.2, -4.3 and -11.4 at tt, ss and ff. The settling is now set by the
lower leg's own distributed line, and the tap leads a ramp by a few millivolts, so the loop
trips early rather than late.
