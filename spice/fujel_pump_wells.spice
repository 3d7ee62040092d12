* well junctions of fujel_pump, which Magic does not extract; every instance of the pump has one
* of these on its well ports, so the schematic and the extracted core simulate the same junctions.
* Areas (um^2) and perimeters (um) are those of the drawn wells of layout/fujel_pump.tcl, alike in
* every stage.

.subckt fujel_pump_wells VDD VSS n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4

* stage 0 deep n-well on VDD
xdpw0 pw0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=100.21 perim=41.66
xdpa0 pa0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=82.56 perim=36.98
xddn0 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=266.88 perim=74.8

* stages 1 to 4, deep n-well on the input node
xdpw1 pw1 n1 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=100.21 perim=41.66
xdpa1 pa1 n1 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=82.56 perim=36.98
xddn1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=266.88 perim=74.8

xdpw2 pw2 n2 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=100.21 perim=41.66
xdpa2 pa2 n2 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=82.56 perim=36.98
xddn2 VSS n2 sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=266.88 perim=74.8

xdpw3 pw3 n3 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=100.21 perim=41.66
xdpa3 pa3 n3 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=82.56 perim=36.98
xddn3 VSS n3 sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=266.88 perim=74.8

xdpw4 pw4 n4 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=100.21 perim=41.66
xdpa4 pa4 n4 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=82.56 perim=36.98
xddn4 VSS n4 sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=266.88 perim=74.8

.ends
