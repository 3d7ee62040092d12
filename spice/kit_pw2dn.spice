* The kit's pw2dn model without series resistance, in a subcircuit like the kit's other diodes.
* The kit's own pw2dn subcircuit carries 900e-12 ohm scaled by area, a few picoohm here, which
* leaves a p-well held only by off switches below ngspice's rounding. The junction factors follow
* the corner's p-well to deep n-well capacitance.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
d1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
