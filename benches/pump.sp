fujel_pump open-loop current, stress and start-up

* supply ramp from 0 V through the supply wiring
vdd vdds 0 pwl(0 0 20n {vdd})
rvdd vdds vdd 1

* four phases, 40 ns period
vp1 p1s 0 pulse(0 {vdd} 41n 0.5n 0.5n 18n 40n)
vb1 b1s 0 pulse(0 {vdd} 42.5n 0.5n 0.5n 15n 40n)
vp2 p2s 0 pulse(0 {vdd} 61n 0.5n 0.5n 18n 40n)
vb2 b2s 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 15n 40n)
rp1 p1s p1 5
rb1 b1s b1 20
rp2 p2s p2 5
rb2 b2s b2 20

* output held at 5.0 V
xdut vdd 0 p1 p2 b1 b2 vout fujel_pump
vhold vouts 0 pwl(0 0 20n 5.0)
rhold vouts vout 1

* start-up from 0 V (supply ramp at 0) into 20 pF and 20 uA
xstart vdd 0 p1 p2 b1 b2 vstart fujel_pump
cload vstart 0 20p
bload vstart 0 i=20u*tanh(v(vstart)/0.2)

* stress and well margin probes
bvgs_hold vgs_hold 0 v=max(max(max(max(v(xdut.g0)-min(v(vdd),v(xdut.n1)),v(xdut.g1)-min(v(xdut.n1),v(xdut.n2))),v(xdut.g2)-min(v(xdut.n2),v(xdut.n3))),v(xdut.g3)-min(v(xdut.n3),v(xdut.n4))),v(xdut.g4)-min(v(xdut.n4),v(vout)))
bvgb_hold vgb_hold 0 v=max(max(max(max(v(xdut.g0)-v(xdut.pw0),v(xdut.g1)-v(xdut.pw1)),v(xdut.g2)-v(xdut.pw2)),v(xdut.g3)-v(xdut.pw3)),v(xdut.g4)-v(xdut.pw4))
bvds_hold vds_hold 0 v=max(max(max(max(abs(v(vdd)-v(xdut.n1)),abs(v(xdut.n1)-v(xdut.n2))),abs(v(xdut.n2)-v(xdut.n3))),abs(v(xdut.n3)-v(xdut.n4))),abs(v(xdut.n4)-v(vout)))
bwell_hold well_hold 0 v=min(min(min(min(min(v(vdd)-v(xdut.pw0),v(vdd)-v(xdut.pa0)),min(v(xdut.n1)-v(xdut.pw1),v(xdut.n1)-v(xdut.pa1))),min(v(xdut.n2)-v(xdut.pw2),v(xdut.n2)-v(xdut.pa2))),min(v(xdut.n3)-v(xdut.pw3),v(xdut.n3)-v(xdut.pa3))),min(v(xdut.n4)-v(xdut.pw4),v(xdut.n4)-v(xdut.pa4)))
bvgs_last vgs_last 0 v=v(xdut.g4)-min(v(xdut.n4),v(vout))
bvds_last vds_last 0 v=abs(v(xdut.n4)-v(vout))
bvgs_start vgs_start 0 v=max(max(max(max(v(xstart.g0)-min(v(vdd),v(xstart.n1)),v(xstart.g1)-min(v(xstart.n1),v(xstart.n2))),v(xstart.g2)-min(v(xstart.n2),v(xstart.n3))),v(xstart.g3)-min(v(xstart.n3),v(xstart.n4))),v(xstart.g4)-min(v(xstart.n4),v(vstart)))
bvgb_start vgb_start 0 v=max(max(max(max(v(xstart.g0)-v(xstart.pw0),v(xstart.g1)-v(xstart.pw1)),v(xstart.g2)-v(xstart.pw2)),v(xstart.g3)-v(xstart.pw3)),v(xstart.g4)-v(xstart.pw4))
bvds_start vds_start 0 v=max(max(max(max(abs(v(vdd)-v(xstart.n1)),abs(v(xstart.n1)-v(xstart.n2))),abs(v(xstart.n2)-v(xstart.n3))),abs(v(xstart.n3)-v(xstart.n4))),abs(v(xstart.n4)-v(vstart)))
bwell_start well_start 0 v=min(min(min(min(min(v(vdd)-v(xstart.pw0),v(vdd)-v(xstart.pa0)),min(v(xstart.n1)-v(xstart.pw1),v(xstart.n1)-v(xstart.pa1))),min(v(xstart.n2)-v(xstart.pw2),v(xstart.n2)-v(xstart.pa2))),min(v(xstart.n3)-v(xstart.pw3),v(xstart.n3)-v(xstart.pa3))),min(v(xstart.n4)-v(xstart.pw4),v(xstart.n4)-v(xstart.pa4)))

.tran 0.1n 4u

.control
set num_threads=1
save i(vhold) v(vstart) v(vgs_hold) v(vgb_hold) v(vds_hold) v(well_hold) v(vgs_start) v(vgb_start) v(vds_start) v(well_start) v(vgs_last) v(vds_last)
run
meas tran iout avg i(vhold) from=3u to=4u
if iout ne 0
  let iout_ua = iout * 1e6
  echo "iout_ua = $&iout_ua"
end
meas tran t48 when v(vstart)=4.8 rise=1
if t48 > 0
  let t_start_us = t48 * 1e6
  echo "t_start_us = $&t_start_us"
end
meas tran vgs_max max v(vgs_hold)
meas tran vgs_smax max v(vgs_start)
let vgs_max_v = max(vgs_max, vgs_smax)
echo "vgs_max_v = $&vgs_max_v"
meas tran vgb_max max v(vgb_hold)
meas tran vgb_smax max v(vgb_start)
let vgb_max_v = max(vgb_max, vgb_smax)
echo "vgb_max_v = $&vgb_max_v"
meas tran vds_max max v(vds_hold)
meas tran vds_smax max v(vds_start)
let vds_max_v = max(vds_max, vds_smax)
echo "vds_max_v = $&vds_max_v"
meas tran vgs_last_v max v(vgs_last)
meas tran vds_last_v max v(vds_last)
echo "vgs_last_v = $&vgs_last_v"
echo "vds_last_v = $&vds_last_v"
meas tran well_min min v(well_hold)
meas tran well_smin min v(well_start)
let dnw_margin_v = min(well_min, well_smin)
echo "dnw_margin_v = $&dnw_margin_v"
.endc
.end
