# Pump well switches

Each transfer switch Mpass_k sits in its own p-well pw_k inside the stage's deep n-well, which is
tied to the stage's input node (VDD for stage 0). Mbulka_k ties pw_k to the input node with its
gate on the output node, Mbulkb_k ties it to the output node with its gate on the input node, and
Cmid_k (16 by 16 um) couples it to the input node. The auxiliary devices sit in a second p-well
pa_k, held by Mauxa_k and Mauxb_k between the input node and the gate node g_k, with Cwell_k
(8 by 8 um) to the input node. All four switches are W = 1 um, L = 0.5 um.

A p-well more than 0.5 V above a diffusion inside it forward biases the junction that forms a
vertical NPN with the deep n-well, which the kit's MOS model leaves out. The figure used below is
the largest forward voltage of each p-well over the lower diffusion of each g5v0d10v5 NMOS in it,
from the raw file and ngspice's listing, over 0 to 3 us.

## Cause

Stage 2 at tt shows the sequence that every inner stage repeats, with p2 driving the input node
n2 and p1 the output node n3:

1. p2 rises while p1 is still high. Mbulka2 is on at first, because its gate n3 sits more than a
   threshold above n2, and it pulls pw2 up with n2 until n2 is a threshold below n3. Cmid2 and the
   p-well junction to the deep n-well (about 90 fF at 180 um^2) then carry pw2 further up with n2.
   pw2 ends 0.36 to 0.47 V above n3, and Mbulkb2 has only n2 - n3 (about 0.5 V) of gate drive.
2. p1 falls and n3 drops 1.2 to 1.4 V in about 0.25 ns. Mbulkb2's gate drive grows only as n3
   falls, so pw2 trails n3 and the junction clamps it 0.76 to 0.86 V above n3.

The auxiliary p-wells fail at the first window after each start of the clock, which has no
overlap before it, and during wake-up. The output node is then low, so the auxiliary transistor does not carry g_k up
with the input node, while Cwell_k and the p-well junction carry pa_k up with it. pa_k stands
0.7 to 0.8 V above g_k. In pa4 the lower diffusion is pw4 (Mauxa4's drain).

The other edges are benign. When the output node rises or the input node falls, Mbulka's gate is
the output node, which is then high or rising, so Mbulka holds the well on the input node. The
deep n-well figure stayed below 0.11 V in every 3 us trial that kept the well's capacitors on the
stage's input node.

## Trials

The cycle deck was stopped at 3 us (wake-up and the first skip regulation, 20 uA) in a scratch
configuration that copies the header of signoff/fujel.toml, and run with `signoff sim CONFIG short
--corner C --at iload=20e-6 --samples 0 --schematic` on copies of the pump netlist with the sizes
edited. Open-loop current is the iopen bench at ss (`signoff sim CONFIG iopen --corner ss
--samples 0 --schematic`) on the same netlists. All figures are from the schematic except the first
row, which is the extracted core as committed. Sizes are W/nf in um (L = 0.5 um) and MIM side in um.

| variant | Cmid | Mbulka | Mbulkb | Cwell | Mauxa | Mauxb | pw worst, tt | pa worst, tt | deep n-well, tt | iopen at ss |
|---|---|---|---|---|---|---|---|---|---|---|
| as committed, extracted core | 16 | 1/1 | 1/1 | 8 | 1/1 | 1/1 | 0.793 (pw2) | 0.797 (pa4) | 0.034 | 47.5 (whole run of d1507fe) |
| as committed | 16 | 1/1 | 1/1 | 8 | 1/1 | 1/1 | 0.863 (pw2) | 0.806 (pa2) | 0.021 | 48.68 |
| wider well switches | 16 | 10/1 | 10/1 | 8 | 1/1 | 1/1 | 0.813 | 0.856 | 0.031 | |
| | 16 | 20/2 | 20/2 | 8 | 1/1 | 1/1 | | | | 46.44 |
| | 16 | 40/4 | 40/4 | 8 | 1/1 | 1/1 | 0.763 | 0.901 | 0.032 | |
| smaller Cmid | 4 | 1/1 | 1/1 | 8 | 1/1 | 1/1 | 0.778 | 0.833 | 0.080 | 48.69 |
| | 8 | 10/1 | 10/1 | 8 | 1/1 | 1/1 | 0.765 | 0.923 | 0.056 | |
| | 4 | 20/2 | 20/2 | 8 | 1/1 | 1/1 | 0.647 | 0.975 | 0.065 | |
| | 2 | 20/2 | 40/4 | 8 | 1/1 | 1/1 | 0.533 | 0.985 | 0.080 | 45.77 |
| | 2 | 10/1 | 60/6 | 8 | 1/1 | 1/1 | 0.530 | 0.981 | 0.070 | 45.83 |
| | 2 | 4/1 | 40/4 | 8 | 1/1 | 1/1 | 0.569 | 0.988 | 0.089 | |
| | 2 | 2/1 | 20/2 | 8 | 1/1 | 1/1 | 0.648 | 0.984 | 0.101 | |
| auxiliary wells only | 16 | 1/1 | 1/1 | 2 | 4/1 | 10/1 | 0.864 | 0.705 | 0.077 | 48.96 |
| both wells | 4 | 1/1 | 1/1 | 2 | 4/1 | 10/1 | 0.779 | 0.706 | 0.079 | 47.89 |
| | 8 | 2/1 | 10/1 | 2 | 4/1 | 10/1 | 0.770 | 0.757 | 0.075 | 44.52 |
| | 4 | 2/1 | 10/1 | 2 | 4/1 | 10/1 | 0.731 | 0.777 | 0.099 | 44.65 |
| | 4 | 4/1 | 20/2 | 2 | 4/1 | 20/2 | 0.683 | 0.780 | 0.085 | 43.72 |
| | 2 | 4/1 | 40/4 | 2 | 4/1 | 20/2 | 0.572 | 0.783 | 0.093 | 43.86 |

At ss the same runs read higher: 0.929 V (pw2) and 0.897 V (pa4) as committed, 0.868 and 0.841 V
for Cmid 4 with the auxiliary change, and 0.626 and 0.891 V for the last row of the table. In both
changed runs VOUT had not reached 4.80 V by 3 us, which is 2.5 us after EN rises, where the
committed circuit took 2.31 us.

### Capacitor from the p-well to the output side

A MIM capacitor from pw_k to the output node lets the well fall with the output node, and it held
every pw_k to 0.23 V or less in regulation. It fails elsewhere:

| variant | pw worst, tt | deep n-well, tt | iopen at ss |
|---|---|---|---|
| 8 by 8 um to the output node, Cmid 16, switches 1/1 | 0.821 | 0.238 | 39.14 |
| 8 by 8 um to the output node, Cmid 4, well switches 20/2, Cwell 2, Mauxa 4/1, Mauxb 10/1 | 0.434 (pw0, first edge) | 0.434 (pw0 over VDD, first edge) | stopped, see below |
| 8 by 8 um to the output node's phase (VOUT for stage 4), Cmid 4, well switches 20/2 | 0.472 (pw0, first edge) | 0.472 | 40.97 |

The open-loop current falls to 39.1 and 41.0 uA. In series with the well's coupling to the input
node the capacitor joins two pump nodes that swing in opposite directions, which is the likely
cause. At the first p1 edge after a wake-up it also lifts pw0 above VDD, the deep n-well of
stage 0.

## Failures met

- iopen at ss with the 8 by 8 um capacitor to the output node stopped at 17.2 ns with "Timestep
  too small" at node vdd, during the supply ramp, and the same capacitor at 12 by 12 um stopped
  the short cycle run at 1.72 us at node xdut.xclkgen.p1_d1. Neither was pursued, because the
  capacitor fails on current and on the deep n-well row anyway.

### Slower falling edges of the main phases

With the main phase drivers in 5 V devices (see the note on them), the final NMOS of p1 and p2 was
cut from 120 to 30 um, so that the phases fall over several nanoseconds at tt. The worst p-well
stayed at 0.846 V (pw2, against 0.854 V with the 120 um NMOS), on the same 3 us deck at tt with
the clock generator's netlist edited. The edge rate does not help, because the well switch that
must take the well down, Mbulkb_k, has the input node on its gate, so its gate drive is the
difference between the two nodes, which is the forward voltage of the junction it is to relieve.
The junction conducts at about 0.6 V, before a 5 V NMOS with a threshold of 0.7 to 0.9 V and some
body effect takes the charge, whatever the edge rate.

### Each well anchored to the node whose edge turns its switch on

The main well keeps part of Cmid on the input node and gets a second capacitor to the output node
(Cx), and the auxiliary well gets a capacitor to its gate node g_k (Cg) with a smaller Cwell. When
the output node falls, Cx takes the well down with it, and when the output node rises, the same
edge turns Mbulka on, which holds the well at the input node. The auxiliary well likewise follows
g_k, whose rise turns Mauxa on. Stage 0 was left as it is, because its deep n-well is VDD. Same 3 us
deck at tt with the clock generator of this issue, schematic, sizes in um:

| variant | Cmid | Cx | Mbulka | Mbulkb | Cwell | Cg | Mauxa | Mauxb | pw1 to pw4 | pa1 to pa3 | pa4 | pw0 | deep n-well | iopen at ss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as committed | 16 | | 1 | 1 | 8 | | 1 | 1 | 0.81 to 0.85 | 0.79 | 0.80 | 0.79 | 0.021 | 48.54 |
| S4 | 8 | 8 | 10 | 10 | 2 | 8 | 4 | 10 | 0.42 to 0.64 | 0.35 to 0.38 | 0.61 | 0.79 | 0.353 (pa3, first edge) | 23.53 |
| S5 | 4 | 8 | 10 | 20 | 2 | 8 | 4 | 10 | 0.21 to 0.43 | 0.35 to 0.39 | 0.63 | 0.79 | 0.431 (pw2, first edge) | no figure |
| S6 | 8 | 6 | 4 | 10 | 4 | 6 | 2 | 4 | 0.48 to 0.71 | 0.55 to 0.66 | 0.78 | 0.79 | 0.246 | |

The anchors hold the inner wells in regulation, but S4 gives half the open-loop current at ss, because
Cx joins two pump nodes that swing against each other, and at the first edge after a wake-up Cx
lifts the well above its own deep n-well (0.35 to 0.43 V against the 0.3 V of dnw_forward). S5
stopped at 2.24 us with "Timestep too small" at xdut.xclkgen.p1_d1, and its iopen run gave no
figure. pw0 and pa4 are untouched by it.

## Result

No set of sizes meets the rule. The smallest p-well figure at tt, about 0.53 V, needs Mbulkb at
W = 40 to 60 um with Cmid cut to 2 by 2 um. It costs about 3 uA of open-loop current at ss
(45.8 uA on the schematic, and the committed core loses 1.2 uA from schematic to extraction), which
misses the 45 uA target, and a similar set (the last row) still reads 0.63 V at ss. The auxiliary
wells stay at 0.7 V or more with any size tried, because their excursion comes from the start of
the clock without an overlap, where g_k does not follow the input node. The schematic and the layout are therefore unchanged.

Three structures were tried beyond the sizes: a capacitor from the well to the output side, slower
falling edges of the main phases, and wells anchored to the node whose edge turns their switch on.
None meets the rule together with the open-loop current and the deep n-well row. The row
pw_forward stays in signoff/pending with its figure from the whole run named in the README. The
one remaining way that was not simulated is a first window after each start that raises p1 and p2
together, which would take the auxiliary wells' excursion at the start of the clock but not the
main wells' excursion at each swap.
