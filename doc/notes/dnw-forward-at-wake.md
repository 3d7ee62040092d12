# Deep n-well forward at wake-up

In the cycle runs on the schematic at tt the last stage's substrate to deep n-well junction (ps2dn) conducts 0.58 V at about
1.41 us, in the first pump periods after clk_en rises. n4 dumps its charge into the empty VOUT,
and p2 falling then pulls n4 below ground, where the deep n-well tied to n4 clamps it. This was listed in `signoff/pending`.

The output stage's deep n-well is now tied to VOUT and those of stages 1 to 3 to the higher of VDD
and their input node (see the note on overlapping phases). The pump bench's start-up from 0 V then
gives at most 0.10 V forward at ss and 0.11 V at tt (schematic). The cycle bench has not been rerun.
