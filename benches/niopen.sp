fujel_neg open-loop pump current out of VNEG held at -3.0 V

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
xdut vdd 0 p1 p2 b1 b2 vneg n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3 fujel_npump
xdut_wells vdd 0 n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3 fujel_npump_wells

* divider on and discharge switch off, their gates at VNEG as the level shifters hold them; the
* pump settles within 0.5 us of the clock starting (a mean over 0.5 to 1.5 us reads as one over
* 1.5 to 2.5 us to 0.05% at ss and tt)
.param vneg_held=-3.0
vref vref 0 1.2
xdiv vref vmid vneg vneg vdd 0 fujel_ndiv
xdis 0 vneg vneg fujel_ndis
vhold vnegs 0 pwl(0 0 20n {vneg_held})
rhold vnegs vneg 1

.tran 0.1n 1.5u

.control
set num_threads=1
save i(vhold)
run
* current out of VNEG into the held source's plus terminal
meas tran iout avg i(vhold) from=0.5u to=1.5u
if iout ne 0
  let iout_ua = -iout * 1e6
  echo "iout_ua = $&iout_ua"
end
.endc
.end
