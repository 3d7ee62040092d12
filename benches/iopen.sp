fujel open-loop pump current from the clock generator

* supply and held output ramp from 0 V, so the operating point is the trivial one
vdd vdds 0 pwl(0 0 20n {vdd})
rvdd vdds vdd 1

* 25 MHz clock, enable high, no skip
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clks clk 50
ven ens 0 {vdd}
ren ens clk_en 1k
rabove above 0 1k

xclk vdd 0 clk clk_en above p1 p2 b1 b2 fujel_clkgen
xdut vdd 0 p1 p2 b1 b2 vout n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump
xdut_wells vdd 0 n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump_wells

* output held at 5.0 V (vout_held, swept for the datasheet) with the divider and discharge switch attached
.param vout_held=5.0
xdiv vout vfb div_en 0 fujel_div
vdiv dens 0 {vdd}
rdiv dens div_en 1k
xdis vout dis_on 0 fujel_dis
rdis dis_on 0 1k
vhold vouts 0 pwl(0 0 20n {vout_held})
rhold vouts vout 1

.tran 0.1n 3u

.control
set num_threads=1
save i(vhold)
run
meas tran iout avg i(vhold) from=2u to=3u
if iout ne 0
  let iout_ua = iout * 1e6
  echo "iout_ua = $&iout_ua"
end
.endc
.end
