# Boost phases pulled below ground

In the first cycle run at tt (schematic) b1 and b2 reached -0.85 and -0.92 V, because the auxiliary capacitors couple
each gate node's fall back into the boost drivers, whose last stage was n 4 um and p 15 um. The
driver PMOS then saw 2.7 V from VDD to its drain, against 2.1 V for a 1.8 V device. The boost
drivers are now three times stronger (n 12 um and p 45 um, with a 3 um and 10 um stage before
them), which keeps b1 and b2 above -0.37 V in the cycle run at tt. clkphase still meets every row at tt, ss and ff,
with the boost margin at ff down from 1.48 to 1.37 ns.

The largest pair on a 1.8 V device at tt is then 2.34 V, inside the kit's o21a cell that enables
the sequencer's clock gate. The node between its two series PMOS is left isolated when EN rises
while `busy` is high, and EN's edge couples it up until the n-well junction clamps it 0.54 V above
VDD. This is open and listed in `signoff/pending`.
