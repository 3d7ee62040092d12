# Open-loop current at low passives

At 1.62 V and -40 C with low resistors and capacitors the macro gave 34.04 uA into a held 5.0 V with
slow transistors and 34.99 uA with fast ones, against the architecture's 40 uA target (review
finding L5). The locked slow corner, with high MIM capacitance, gave 47.61 uA. These are iopen runs
on the tree of 9ecdec6, pump core extracted, nominal.

## Where the current went

- The divider. With its switch open the same bench gave 39.43 and 40.03 uA, so the 1.16 MOhm
  divider drew 5.4 and 5.05 uA at the low resistor corner. The clock generator was not the loss:
  the pump alone with the bench's ideal phases gave 39.06 and 39.49 uA.
- The pump's stage loss is in the swing of its nodes, not in the transfer. With a 0 V source in
  series with each transfer switch (schematic, ss with low passives), 42.7 uA passed stage 0 and
  40.5 uA stage 4, so little charge leaves the chain, and each transfer ended within 4 ns of the
  13 ns boost. But each node rose only 1.46 V when its 1.62 V phase rose, and each stage gained
  0.85 V where 1.62 V less I/(f Cp), 1.02 V, is ideal.
- Caux loads the node like a stray. The auxiliary switch resets the gate node to the input node
  every period, so the gate node must follow the input node's whole swing as well as take the
  boost, and the input node supplies what Cblnc does not. That charge is about (Caux + Cblnc) times
  the boost less a tenth of VDD, plus the switch's gate capacitance times the node swing and the
  boost. A larger Caux raises the boost and lowers the current.

## Trials

Pump bench, schematic, ss with low passives, on copies of the pump netlist with the sizes edited
(sizes W/nf in um, MIM side in um; iout in uA):

| Mpass | Caux | Cblnc | Maux | iout | boost, stage 1 |
|---|---|---|---|---|---|
| 40/4 | 12 | 4 | 10 | 40.47 | 1.02 V |
| 40/4 | 16 | 4 | 10 | 36.26 | 1.19 V |
| 40/4 | 20 | 4 | 10 | 31.53 | 1.25 V |
| 40/4 | 10 | 4 | 10 | 38.72 | 0.86 V |
| 40/4 | 12 | 8 | 10 | 35.48 | 0.80 V |
| 40/4 | 12 | 2 | 10 | 40.29 | 1.07 V |
| 60/6 | 12 | 4 | 10 | 39.23 | 0.92 V |
| 20/2 | 10 | 3 | 10 | 42.55 | 1.04 V |
| 20/2 | 8 | 3 | 10 | 38.99 | 0.83 V |
| 20/2 | 10 | 3 | 4 | 43.27 | 1.02 V |
| 20/2 | 10 | 3 | 2 | 42.60 | |
| 16/2 | 10 | 3 | 4 | 43.53 | 1.05 V |

A grid of Mpass 20, 24 and 30 um with Caux 8 to 11 um and Cblnc 3 and 4 um had its best at the
smallest switch and a Caux just above the point where the boost no longer ends the transfer; one
step below it the current fell by 3 to 5 uA. A second grid, with four fingers and the lower deep
n-wells below, gave 43.83 uA for 16/4, Caux 10 and Cblnc 2, with a boost of 1.09 V, which is higher
than the committed circuit's 1.02 V; 12/4 and Caux 9 gave 44.28 uA at 1.06 V, closer to the edge.

## Fix

- Divider: 4.6 MOhm in 29 equal segments of 160 um (22 above the tap, 7 below), 1.08 uA at 5.0 V
  and tt, with MIM capacitors across the legs, 7 units of 5 by 5 um above and 20 to VSS below, so
  that the tap follows VOUT at once (the lag that the review found for the negative variant, N1).
  The inverse ratio, 22 units below, left the tap 3.6% low after a wake-up at ss with no load,
  because the resistors' own capacitance and the comparator's input add to the lower capacitor:
  VOUT overshot to 5.31 V and the 4.6 MOhm took until 14 us to bring it down, so the mean of
  reg_window read 5.142 V (cycle at ss, 0 uA, whole run on the working tree with 22 units). With
  21 units the tap read 2.4% low and VOUT peaked at 5.26 V, with 20 units 1.4% low and 5.16 V
  (cycle at ss, 0 uA, schematic divider). divdis gives the ratio 4.1414 at every corner. In the
  whole run of 77d4b2a (CI), with 20 units, reg_window reads 5.089 V at ss with no load: the worst
  1 us window follows a skip burst that ends 0.18 V above the lower trip, because the divider alone
  discharges VOUT, at about 50 mV/us, and a window no longer averages the sawtooth.
- Pump: Mpass 16 um in four fingers, Caux 10 by 10 um, Cblnc 2 by 2 um and Maux 4 um in every
  stage. The shorter fingers let the deep n-well drop from 15.6 to 9.6 um in height, which removes
  about 30 fF of well capacitance from each node in the extraction. Mpc4 grows to 24 um for the
  start-up (see the note on the pump bench's start).

Extracted core, iopen, nominal, on the working tree that became the commit of this change:

| step | ss, low passives | ff, 1.62 V, -40 C, low passives | ss (locked) |
|---|---|---|---|
| before (9ecdec6) | 34.04 | 34.99 | 47.61 |
| divider, Mpass 20/2, Caux 10, Cblnc 3, Maux 4, Mpc4 24 | 39.87 | 42.03 | 52.99 |
| deep n-well 10.6 um high, Mpass 20/4 | 40.29 | 42.47 | 53.42 |
| deep n-well 9.6 um high, Mpass 16/4, Cblnc 2 | 41.24 | 42.57 | 53.83 |

The last row is the design committed in 77d4b2a; its CI run gives the same 41.24 and 42.57 uA
(signoff/fujel_margin.toml) and 53.68 to 53.92 uA over the 20 samples at ss.

The extracted netlist carries Magic's linear estimate of each well's capacitance (its deep n-well
to the substrate, 120 aF/um^2) and the simulation adds the kit's junction diodes from
spice/fujel_pump_wells.spice, so the well capacitance is counted twice. That is pessimistic and
was left so.

## Side effects

- With no load only the divider discharges VOUT, so the skip intervals are about four times as long.
  In them n4 and g4 sink through Rbleed4 to about 2.5 V, and when the clock restarts p1 lifts n5 to
  6.75 V first: Maux4's gate-source reaches 4.03 V at ff with no load, against 3.38 V before
  (whole run on the working tree with 22 lower units), inside the 4.8 V target and the 5.5 V
  limit.
- The supply current in regulation at 10 uA fell from 157.8 to 130.1 uA at tt, because the pump
  carries five times the divider's current and the divider draws a quarter of what it did.
