# Deep n-well forward at wake-up

In the cycle runs on the schematic at tt the last stage's substrate to deep n-well junction (ps2dn) conducts 0.58 V at about
1.41 us, in the first pump periods after clk_en rises. n4 dumps its charge into the empty VOUT,
and p2 falling then pulls n4 below ground, where the deep n-well tied to n4 clamps it. The deep
n-well tie of the last stage, or a start-up path that keeps n4 from falling below ground without
a DC path from VDD to VOUT in power-down, is open and listed in `signoff/pending`.
