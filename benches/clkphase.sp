fujel_clkgen phases, gating and rest state

* supply held from the start, because during a ramp from 0 V the generator's outputs bump to
* 0.3 to 0.4 V
xdut vddclk 0 clk clk_en above p1 p2 b1 b2 fujel_clkgen
vvdd vdd 0 {vdd}
vsclk vdd vddclk 0

* 25 MHz, rising edges at 20n + k*40n; five pulses are cancelled from 940n (CLK held low)
* and five gaps filled from 1440n (CLK held high), edge on edge so the sum stays flat
vclkr clkr 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
vstoplow clka clkr pulse(0 {-vdd} 940n 0.2n 0.2n 19.8n 40n 5)
vstophigh clks clka pulse(0 {vdd} 1440n 0.2n 0.2n 19.8n 40n 5)
rclk clks clk 50

ven ens 0 pwl(0 0 50n 0 50.2n {vdd} 1810n {vdd} 1810.2n 0)
ren ens clk_en 1k
* above rises while CLK is high and falls 5 periods later
vabove aboves 0 pwl(0 0 267n 0 267.2n {vdd} 473n {vdd} 473.2n 0)
rabove aboves above 1k

* pump core as in the top cell, its well junctions on its well ports
xpump vdd 0 p1 p2 b1 b2 vout n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump
xpump_wells vdd 0 n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4 fujel_pump_wells

* VOUT held at the 5.0 V regulation point, where the clock runs in every skip burst of the
* macro, and ramped from 0 V so that the pump starts from its idle operating point
vhold vouts 0 pwl(0 0 20n 5.0)
rhold vouts vout 1

* rest windows read by tools/clkphase_post.py, from one period after each stop to just before the restart
.param rest1_from=307n rest1_to=470n rest2_from=980n rest2_to=1120n rest3_from=1480n rest3_to=1620n

.control
save v(p1) v(p2) v(b1) v(b2) v(above) i(vsclk)
tran 20p 2300n
write clkphase.raw v(p1) v(p2) v(b1) v(b2) v(above)

* clock generator's own supply current, running and stopped. The running figure keeps the
* charge into the pump, because the pump hands charge back through the drivers and the load's
* share can no longer be told apart.
let irun = -1
let istop = -1
meas tran irun avg i(vsclk) from=580n to=900n
meas tran istop avg i(vsclk) from=1900n to=2300n
if irun > 0
  let fig = irun * 1e6
  echo "idd_drive_ua = $&fig"
end
if istop > 0
  let fig = istop * 1e6
  echo "idd_stop_ua = $&fig"
end
.endc
.end
