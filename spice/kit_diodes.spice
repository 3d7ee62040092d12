* The pump's well diodes. The combined library's pw2dn and ps2dn subcircuits carry a series
* resistance of 900e-12 ohm scaled by area, twelve orders below the kit's own ngspice models
* (900 ohm um^2). At these areas that is a few picoohm, which loses a weakly held p-well or a
* forward-biased deep n-well to ngspice's rounding, so runs stall or abort. The pump therefore uses
* the kit's pw2dn model without series resistance and the kit's ngspice ps2dn model, wrapped here
* like the kit's other diodes, with junction factors taken from the corner's own capacitances.

.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_ps2dn__ajunction_mult = {sw_dnw_sub_cj/7.8544e-5}
.param sky130_fd_pr__model__parasitic__diode_ps2dn__pjunction_mult = {sw_func_dnw_sub_cj}

.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
d1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends

.subckt sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice a c area=1 perim=1
d1 a c sky130_fd_pr__model__parasitic__diode_ps2dn area={area} pj={perim}
.ends
