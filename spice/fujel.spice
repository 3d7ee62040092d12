* fujel charge-pump macro, top level

.subckt fujel VDD VSS VOUT CLK EN RST_N VREF READY

* pin receivers, clock gate and sequencer
xglue VDD VSS CLK EN RST_N READY above clk_i clk_en dis_on div_en comp_en fujel_glue

* analog blocks
xclkgen VDD VSS clk_i clk_en above p1 p2 b1 b2 fujel_clkgen
xpump VDD VSS p1 p2 b1 b2 VOUT n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump
xpump_wells VDD VSS n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump_wells
xdiv VOUT vfb div_en VSS fujel_div
xcomp VDD VSS vfb VREF comp_en above fujel_comp
xdis VOUT dis_on VSS fujel_dis

* wire load estimates between blocks
cw_above above VSS 5f
cw_vfb vfb VSS 5f
cw_clk_i clk_i VSS 10f

.ends fujel
