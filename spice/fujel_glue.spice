* pin receivers, CLK pin gate and sequencer of both macros (fujel and fujel_neg)

.subckt fujel_glue VDD VSS CLK EN RST_N READY above clk_i clk_en dis_on div_en comp_en

* pin receivers
xen_rx EN VSS VSS VDD VDD en_i sky130_fd_sc_hd__buf_1
xrst_rx RST_N VSS VSS VDD VDD rst_i sky130_fd_sc_hd__buf_1
xbusy_inv busy VSS VSS VDD VDD busy_b sky130_fd_sc_hd__inv_1
xrst_inv rst_i VSS VSS VDD VDD rst_b sky130_fd_sc_hd__inv_1

* clock enable, RST_N and (EN or busy)
* pass gates with a holding device on the same gate signal, so no node is ever left floating;
* a series stack lets an EN or busy edge couple its middle node half a volt past the rail
xmwake_n en_i busy_b wake VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmwake_p en_i busy wake VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmwake_hold wake busy_b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmgate_n wake rst_i gate_en VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmgate_p wake rst_b gate_en VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmgate_rest gate_en rst_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpin_off gate_en VSS VSS VDD VDD pin_off sky130_fd_sc_hd__inv_1
xpin_on pin_off VSS VSS VDD VDD pin_on sky130_fd_sc_hd__inv_1

* clock gate at the pin; nothing behind it toggles in power-down
* the output rests high when closed, so opening never makes a rising edge next to EN's own edge
xmclk_n CLK pin_on clk_pass VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmclk_p CLK pin_off clk_pass VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmclk_rest clk_pass pin_on VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xclk_rx clk_pass VSS VSS VDD VDD clk_i sky130_fd_sc_hd__clkbuf_2
xseq_clk_buf clk_i VSS VSS VDD VDD seq_clk sky130_fd_sc_hd__clkbuf_1

* clock pins and wiring of about 15 flops
cw_seq_clk seq_clk VSS 40f

* sequencer logic in Verilator; every bridge has its own edges and delays
xabove_rx above VSS VSS VDD VDD above_i sky130_fd_sc_hd__buf_1
aseq_in [seq_clk en_i rst_i above_i] [d_clk d_en d_rst d_above] seq_receive
aseq [d_clk d_en d_rst d_above] [d_clk_en d_dis_on d_div_en d_comp_en d_ready d_busy] seq_logic
aseq_out [d_clk_en d_dis_on d_div_en d_comp_en d_ready d_busy] [s_clk_en s_dis_on s_div_en s_comp_en s_ready s_busy] seq_drive
.model seq_receive adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model seq_logic d_cosim(simulation="$ROOT/build/seq/fujel_seq_cosim.so" delay=50p)
.model seq_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p input_load=1f)

* sequencer output cells
xclk_en_tx s_clk_en VSS VSS VDD VDD clk_en sky130_fd_sc_hd__buf_1
xdis_on_tx s_dis_on VSS VSS VDD VDD dis_on sky130_fd_sc_hd__buf_2
xdiv_en_tx s_div_en VSS VSS VDD VDD div_en sky130_fd_sc_hd__buf_1
xcomp_en_tx s_comp_en VSS VSS VDD VDD comp_en sky130_fd_sc_hd__buf_1
xready_tx s_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xbusy_tx s_busy VSS VSS VDD VDD busy sky130_fd_sc_hd__buf_1

* sequencer inputs as routed, with wire from the flow's SPEF and pins from the tt Liberty
* a bare receiver output is kicked 0.3 V past a rail at each edge
* en_i: 1.5 fF of wire and an and2_1 A pin
cw_en_i en_i VSS 3f
* rst_i: 2.4 fF of wire, an and2_1 B pin and two dfrtp_1 RESET_B pins
cw_rst_i rst_i VSS 11f
* above_i: 1.8 fF of wire and a dfrtp_1 D pin
cw_above_i above_i VSS 4f

.ends fujel_glue
