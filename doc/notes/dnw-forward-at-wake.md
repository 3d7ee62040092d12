# Deep n-well forward at wake-up

In the cycle runs on the schematic at tt the last stage's substrate to deep n-well junction (ps2dn) conducts 0.58 V at about
1.41 us, in the first pump periods after clk_en rises. n4 dumps its charge into the empty VOUT,
and p2 falling then pulls n4 below ground, where the deep n-well tied to n4 clamps it. This was listed in `signoff/pending`.

The output stage's deep n-well is now tied to VOUT. Those of stages 1 to 3 are on their input
nodes, which diodes from VDD (Mpc1 to Mpc3) precharge before the clock starts, and the gates of
stages 3 and 4 bleed to their p-wells so that the diodes open no path into a discharged VOUT (see
the note on the pump node precharge). The pump bench's start-up from 0 V then gives at most 0.153 V
forward at ss, 0.104 V at tt and 0.089 V at ff (schematic). The cycle bench has not been rerun.

The output stage's deep n-well later moved to n4, precharged by Mpc4, because a deep n-well on
VOUT could not follow the discharge switch (see the note on the output stage deep n-well and the
stage 3 bleed, which gives the cycle figures at tt, ss and ff).
