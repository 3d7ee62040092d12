# Negative pump p-wells

fujel_npump first took fujel_pump's stage as it is: Cmid 16 by 16 um and Cwell 8 by 8 um from
each p-well to its input node, and well switches (Mbulka, Mbulkb, Mauxa, Mauxb) of 1 um. Every
p-well then stood 0.8 to 0.97 V forward of a diffusion inside it, as in fujel (note on the pump
well switches): 0.923 V at tt and 0.970 V at ss on the npump bench (pump and clock generator
alone, start into 20 pF and 10 uA, schematic, scratch run b2), and 0.88 to 0.97 V in the first
whole ncycle runs (c2). With the deep n-wells on VDD, a forward p-well junction drives its
vertical NPN's collector current from VDD into a negative node, which the kit's MOS model leaves
out.

## Cause and fix

In fujel, Cmid keeps a p-well near its deep n-well, which sits on the stage's input node, and the
deep n-well junction row depends on it. Here every deep n-well is on VDD, so that role is gone,
while Cmid still lifts the well with the input node and holds it up when the output node falls.
The fix keeps Cmid and Cwell only at 2 by 2 um, because a p-well held by its junction alone stalls
ngspice, and widens the four well switches to 40 um in four fingers. The wider switches load the
pump nodes, so the open-loop current out of -3.0 V at ss falls from 42.0 to 32.9 uA (niopen with
the divider, scratch runs b2 and b11), against the 20 uA row.

## Trials

npump bench on the schematic at tt (and ss where run), scratch netlist variants of fujel_npump
(runs under build/dev/nvar). The whole-run figure includes the first edges after the clock starts;
the steady figure is the largest after 0.5 us. Open-loop current is niopen without the divider.

| variant | pw_fwd, tt | pw_fwd, ss | steady, tt | steady, ss | open loop at ss, uA |
|---|---|---|---|---|---|
| fujel_pump's sizes | 0.923 | 0.970 | 0.918 | | 42.7 (42.0 with the divider) |
| Cmid 4 um | 0.823 | | | | |
| Cmid 2 um | 0.825 | | | | |
| Cmid 4 um, Cwell 2 um | 0.780 | | | | |
| Cmid 2 um, Cwell 2 um | 0.769 | | 0.769 | | |
| the same, well switches 10 um | 0.631 | 0.780 | 0.502 | 0.582 | 41.9 |
| the same, well switches 20 um in two fingers | 0.644 | 0.776 | 0.407 | 0.493 | 40.0 |
| the same, Mbulkb and Mauxb 20 um, Mbulka and Mauxa 4 um | | | 0.607 | 0.566 | |
| the same, all four well switches 40 um in four fingers (kept) | 0.631 | 0.750 | | | 32.9 with the divider |
| 20 um switches, with 4 by 4 um from each pw to its output node | 0.712 | 0.776 | | | 36.9 |
| 20 um switches, with 8 by 8 um from each pw to its output node | 0.769 | 0.832 | | | 29.9 |

The remaining excess on the npump bench is at the first p1 edge after the clock starts, when every
node is at VSS and no overlap precedes the window, 80 ns after the supply ramp. In the macro the
clock starts after the sequencer's settle count, and the row is judged on the whole ncycle runs,
which hold three wake-ups each. With 20 um switches they read 0.481, 0.527 and
0.431 V at tt, ss and ff with 10 uA (scratch run r_wide20_cycle). With the auxiliary switches at
40 um, 0.495 and 0.482 V at tt and ss with no load (c8), and the first whole run of the
configuration gave 0.504 V at tt. With all four switches at 40 um the ncycle runs read 0.458,
0.471 and 0.348 V at tt, ss and ff with no load and 0.455, 0.428 and 0.348 V with 10 uA (c9). A
capacitor from the p-well to the output node, which held fujel's wells in regulation, made the
start worse here and cost open-loop current.
