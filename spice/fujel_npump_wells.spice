* well junctions of fujel_npump, which sit beside every instance of it as fujel_pump_wells does.
* Until the negative chain is drawn, the areas (um^2) and perimeters (um) are estimates: the wells
* that layout/fujel_pump.tcl draws for one stage, with room for the 20 um well switches. Every deep
* n-well is on VDD, never on the stage nodes n1 to n3 that the ports also carry, where a deep
* n-well would forward to the substrate.

.subckt fujel_npump_wells VDD VSS n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3

xdpw0 pw0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=140 perim=50
xdpa0 pa0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=122 perim=46
xddn0 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=350 perim=80

xdpw1 pw1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=140 perim=50
xdpa1 pa1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=122 perim=46
xddn1 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=350 perim=80

xdpw2 pw2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=140 perim=50
xdpa2 pa2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=122 perim=46
xddn2 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=350 perim=80

xdpw3 pw3 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=140 perim=50
xdpa3 pa3 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=122 perim=46
xddn3 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=350 perim=80

.ends
