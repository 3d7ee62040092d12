* fujel_neg negative-output macro, top level

.subckt fujel_neg VDD VSS VNEG CLK EN RST_N VREF READY

* pin receivers, clock gate and sequencer, as in fujel
xglue VDD VSS CLK EN RST_N READY above clk_i clk_en dis_on div_en comp_en fujel_glue

* pump
xclkgen VDD VSS clk_i clk_en above p1 p2 b1 b2 fujel_clkgen
xpump VDD VSS p1 p2 b1 b2 VNEG n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3 fujel_npump
xpump_wells VDD VSS n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3 fujel_npump_wells

* regulation: the divider's switch closes with its gate at VNEG
xdiv_shift VDD VSS VNEG div_en div_open div_closed fujel_nshift
xdiv VREF vmid div_closed VNEG VDD VSS fujel_ndiv
xcomp VDD VSS vmid comp_en above fujel_ncomp

* discharge
xdis_shift VDD VSS VNEG dis_on dis_gate dis_gate_b fujel_nshift
xdis VSS dis_gate VNEG fujel_ndis

* the shifters' latches and the discharge switch share one p-well on VNEG over a deep n-well on
* VDD; its junctions are estimates until the block is drawn
xdpw_neg VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=150 perim=60
xddn_neg VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn_ngspice area=300 perim=80

* wire load estimates between blocks
cw_above above VSS 5f
cw_clk_i clk_i VSS 10f

.ends fujel_neg
