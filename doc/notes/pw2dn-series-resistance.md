# Well diode series resistance

With the combined library's pw2dn subcircuit on every p-well the pump's operating point failed,
and with the clock running 200 ns of the pump alone did not finish in 4 minutes. The subcircuit's
diode carries rs = 900e-12 ohm scaled by area, about 6 pOhm at these areas, where the kit's own
ngspice model of the same diode carries 900 ohm um^2. The p-well's equation is then lost to
rounding whenever only off switches hold the well. A copy of the pump with rs = 0 ran, and the
failure followed rs in steps. The pump now uses the kit's `diode_pw2dn_noresistor` model, wrapped
in `spice/kit_diodes.spice` with junction factors taken from the corner's own p-well to deep n-well
capacitance (1 to 2 % above the subcircuit's at tt). A 2 us pump run on the schematic then takes
8 s, and a whole-macro cycle run at tt about 4.5 minutes.

The ps2dn subcircuit has the same picoohm resistance. It stalled mismatch samples once the last
stage's deep n-well conducted at wake-up (cycle sample 6 at tt aborted, several iopen samples at ss
never finished). It now uses the kit's ngspice ps2dn model (2.5 ohm at these areas) in the same
file. Cycle sample 6 then finished, but cycle sample 5 and 7 of the 20 iopen samples still slow
ngspice to tiny steps at start-up, which is open.
