# pw2dn series resistance

With the kit's pw2dn subcircuit on every p-well the pump's operating point failed, and with the
clock running 200 ns of the pump alone did not finish in 4 minutes. The subcircuit's diode carries
rs = 900e-12 ohm scaled by area, about 6 pOhm at these areas, so the p-well's own equation is lost
to rounding whenever only off switches hold the well. A copy of the pump with rs = 0 ran, and the
failure followed rs in steps. The pump now uses the kit's `diode_pw2dn_noresistor` model, wrapped
in `spice/kit_pw2dn.spice` with junction factors taken from the corner's own p-well to deep n-well
capacitance (1 to 2 % above the subcircuit's at tt). A 2 us pump run then takes 8 s, and the whole
macro runs at tt in under 5 minutes.
