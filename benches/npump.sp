fujel_npump start-up from the clock generator into 20 pF and 10 uA, then open loop

vdd vdds 0 pwl(0 0 20n {vdd})
rvdd vdds vdd 1

* the clock starts after the supply, as the sequencer's settle count lets it
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clks clk 50
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens clk_en 1k
rabove above 0 1k

xclk vdd 0 clk clk_en above p1 p2 b1 b2 fujel_clkgen
xdut vdd 0 p1 p2 b1 b2 vneg n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3 fujel_npump
xdut_wells vdd 0 n1 n2 n3 pw0 pw1 pw2 pw3 pa0 pa1 pa2 pa3 fujel_npump_wells
cload vneg 0 20p
bload 0 vneg i=10u*tanh(-v(vneg)/0.2)

.tran 0.1n 2u

.control
set num_threads=1
listing e > npump.lst
shell python3 $ROOT/tools/saved_deck.py run.sp npump.lst npump_saved.sp vneg
source npump_saved.sp
run
meas tran t_285 when v(vneg)=-2.85 fall=1
if t_285 > 0
  let t_start_us = (t_285 - 100e-9) * 1e6
  echo "t_start_us = $&t_start_us"
end
meas tran vneg_end_v find v(vneg) at=2u
write npump.raw
quit
.endc
.end
