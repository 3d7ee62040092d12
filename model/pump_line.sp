fujel model bench: pump open-loop line from the clock generator

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply ramp from 0 V; the clock generator is held off while the diodes precharge the pump nodes
vdd vdds 0 pwl(0 0 20n {vdd})
rvdd vdds vdd 1
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
ven ens 0 pwl(0 0 300n 0 300.2n {vdd})

* output held at 3.5 V
rclk_low clks clk_low 50
ren_low ens clk_en_low 1k
rabove_low above_low 0 1k
xclk_low vdd 0 clk_low clk_en_low above_low p1_low p2_low b1_low b2_low fujel_clkgen
xpump_low vdd 0 p1_low p2_low b1_low b2_low out_low low_n1 low_n2 low_n3 low_n4 low_pw0 low_pw1 low_pw2 low_pw3 low_pw4 low_pa0 low_pa1 low_pa2 low_pa3 low_pa4 fujel_pump
xwells_low vdd 0 low_n1 low_n2 low_n3 low_n4 low_pw0 low_pw1 low_pw2 low_pw3 low_pw4 low_pa0 low_pa1 low_pa2 low_pa3 low_pa4 fujel_pump_wells
vhold_low holds_low 0 pwl(0 0 20n 3.5)
rhold_low holds_low out_low 1

* output held at 5.0 V
rclk_high clks clk_high 50
ren_high ens clk_en_high 1k
rabove_high above_high 0 1k
xclk_high vdd 0 clk_high clk_en_high above_high p1_high p2_high b1_high b2_high fujel_clkgen
xpump_high vdd 0 p1_high p2_high b1_high b2_high out_high high_n1 high_n2 high_n3 high_n4 high_pw0 high_pw1 high_pw2 high_pw3 high_pw4 high_pa0 high_pa1 high_pa2 high_pa3 high_pa4 fujel_pump
xwells_high vdd 0 high_n1 high_n2 high_n3 high_n4 high_pw0 high_pw1 high_pw2 high_pw3 high_pw4 high_pa0 high_pa1 high_pa2 high_pa3 high_pa4 fujel_pump_wells
vhold_high holds_high 0 pwl(0 0 20n 5.0)
rhold_high holds_high out_high 1

.tran 0.1n 1.4u

.control
set num_threads=1
save i(vhold_low) i(vhold_high) high_n1 high_n2 high_n3 high_n4
run

* ten whole periods, 0.7 us after the clock starts
meas tran iout_low avg i(vhold_low) from=1.0u to=1.4u
meas tran iout_high avg i(vhold_high) from=1.0u to=1.4u
meas tran precharge_n1 find v(high_n1) at=290n
meas tran precharge_n2 find v(high_n2) at=290n
meas tran precharge_n3 find v(high_n3) at=290n
meas tran precharge_n4 find v(high_n4) at=290n
let precharge = (precharge_n1 + precharge_n2 + precharge_n3 + precharge_n4) / 4
echo "vout_low = 3.5"
echo "vout_high = 5.0"
echo "iout_low = $&iout_low"
echo "iout_high = $&iout_high"
echo "precharge = $&precharge"
quit
.endc
.end
