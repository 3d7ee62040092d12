# Substrate junctions of NMOS in the substrate

fujel_neg has nodes below ground, so the cycle measurement gained a figure for the junction that
fujel never needed: the substrate's forward voltage over the lower diffusion of every NMOS whose
bulk is ground (sub_fwd_max_v, in `tools/fujel_measure.py`, with its test case
`tests/cases/substrate_forward.cir`). A device of the VNEG domain left in the substrate shows up
there at once. fujel_neg judges it in its own row sub_forward (0.3 V at most, as the deep n-well
row).

## Found in fujel_neg

- The clock generator's p2 driver (xm109, W = 120 um) holds p2, and at the start of each p2 rise
  p2 dips 0.33 V below ground for about 0.1 ns at ss (ncycle, scratch run c2). In fujel_neg p2
  carries one pump capacitor where fujel's carries two, so the channel charge of the 360 um
  pull-up as it turns on moves p2 twice as far. This is the largest figure that stays, 0.288 V at
  ss in the `.ci/run` of 901130e, and it is why the row's margin is small.
- The comparator's enable edges pushed its internal nodes below ground (note on the comparator's
  first cut), which the row found as well.

## Found in fujel, no row

In the cycle runs of the `.ci/run` of 901130e (pump core extracted) the figure is 0.370, 0.360 and
0.358 V at tt, ss and ff, at 0 and at 20 uA.
Each time it is fujel_div's switch MSW, whose drain (the lower leg's bottom) is kicked below
ground when div_en falls at the end of the divider hold, 4 us after EN falls, with VOUT already
discharged. The channel charge of the 25 um switch lands on a node held only by 1.1 MOhm of the
lower leg. fujel has no row on this figure; its cycle bench prints it, and the kick is recorded
here for the drawing of the divider, where a smaller switch or a slower gate edge would take it
away.
