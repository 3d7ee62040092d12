fujel_pump open-loop current, boosted drive, stress and start-up

* supply ramp from 0 V through the supply wiring
vdd vdds 0 pwl(0 0 20n {vdd})
rvdd vdds vdd 1

* four phases, 40 ns period: p1 and p2 overlap 2 ns at each swap, each boost lies 1.5 ns inside
* the window where its main phase is alone, and the first p1 window has no overlap before it.
* The phases start in the macro's own order: the sequencer's settle count (16 clocks, 640 ns)
* lets the precharge devices lift n1 to n4 before clk_en rises, and p1 rises first
.param t_phase=681n
vp1 p1s 0 pulse(0 {vdd} {t_phase} 0.5n 0.5n 22n 40n)
vb1 b1s 0 pulse(0 {vdd} {t_phase+4.5n} 0.5n 0.5n 13n 40n)
vp2 p2s 0 pulse(0 {vdd} {t_phase+20n} 0.5n 0.5n 22n 40n)
vb2 b2s 0 pulse(0 {vdd} {t_phase+24.5n} 0.5n 0.5n 13n 40n)
rp1 p1s p1 5
rb1 b1s b1 20
rp2 p2s p2 5
rb2 b2s b2 20

* output held at 5.0 V
xdut vdd 0 p1 p2 b1 b2 vout dut_n1 dut_n2 dut_n3 dut_n4 dut_pw0 dut_pw1 dut_pw2 dut_pw3 dut_pw4 dut_pa0 dut_pa1 dut_pa2 dut_pa3 dut_pa4 fujel_pump
xdut_wells vdd 0 dut_n1 dut_n2 dut_n3 dut_n4 dut_pw0 dut_pw1 dut_pw2 dut_pw3 dut_pw4 dut_pa0 dut_pa1 dut_pa2 dut_pa3 dut_pa4 fujel_pump_wells
vhold vouts 0 pwl(0 0 20n 5.0)
rhold vouts vout 1

* start-up from 0 V (supply ramp at 0) into 20 pF and 20 uA
xstart vdd 0 p1 p2 b1 b2 vstart start_n1 start_n2 start_n3 start_n4 start_pw0 start_pw1 start_pw2 start_pw3 start_pw4 start_pa0 start_pa1 start_pa2 start_pa3 start_pa4 fujel_pump
xstart_wells vdd 0 start_n1 start_n2 start_n3 start_n4 start_pw0 start_pw1 start_pw2 start_pw3 start_pw4 start_pa0 start_pa1 start_pa2 start_pa3 start_pa4 fujel_pump_wells
cload vstart 0 20p
bload vstart 0 i=20u*tanh(v(vstart)/0.2)

* power-down: supply up, phases at rest and VOUT held discharged, from the operating point at 0
xpd vddpd 0 0 0 0 0 voutpd pd_n1 pd_n2 pd_n3 pd_n4 pd_pw0 pd_pw1 pd_pw2 pd_pw3 pd_pw4 pd_pa0 pd_pa1 pd_pa2 pd_pa3 pd_pa4 fujel_pump
xpd_wells vddpd 0 pd_n1 pd_n2 pd_n3 pd_n4 pd_pw0 pd_pw1 pd_pw2 pd_pw3 pd_pw4 pd_pa0 pd_pa1 pd_pa2 pd_pa3 pd_pa4 fujel_pump_wells
vddpd vddpds 0 {vdd}
rddpd vddpds vddpd 1
vpd vpds 0 0
rpd voutpd vpds 1

* sample marks, 1.5 to 0.5 ns before each boost starts to fall (measurement only)
vmark1 mark1 0 pulse(0 1 57.5n 0.1n 0.1n 0.8n 40n)
vmark2 mark2 0 pulse(0 1 77.5n 0.1n 0.1n 0.8n 40n)

* boosted drive of each transfer switch against its input node, sampled at the marks
bboost0 boost0 0 v=v(mark2) > 0.5 ? v(xdut.g0)-v(vdd) : 10
bboost1 boost1 0 v=v(mark1) > 0.5 ? v(xdut.g1)-v(dut_n1) : 10
bboost2 boost2 0 v=v(mark2) > 0.5 ? v(xdut.g2)-v(dut_n2) : 10
bboost3 boost3 0 v=v(mark1) > 0.5 ? v(xdut.g3)-v(dut_n3) : 10
bboost4 boost4 0 v=v(mark2) > 0.5 ? v(xdut.g4)-v(dut_n4) : 10

* transfer switch stress, the source being the lower diffusion
bvgs_hold vgs_hold 0 v=max(max(max(max(v(xdut.g0)-min(v(vdd),v(dut_n1)),v(xdut.g1)-min(v(dut_n1),v(dut_n2))),v(xdut.g2)-min(v(dut_n2),v(dut_n3))),v(xdut.g3)-min(v(dut_n3),v(dut_n4))),v(xdut.g4)-min(v(dut_n4),v(vout)))
bvgb_hold vgb_hold 0 v=max(max(max(max(v(xdut.g0)-v(dut_pw0),v(xdut.g1)-v(dut_pw1)),v(xdut.g2)-v(dut_pw2)),v(xdut.g3)-v(dut_pw3)),v(xdut.g4)-v(dut_pw4))
bvds_hold vds_hold 0 v=max(max(max(max(abs(v(vdd)-v(dut_n1)),abs(v(dut_n1)-v(dut_n2))),abs(v(dut_n2)-v(dut_n3))),abs(v(dut_n3)-v(dut_n4))),abs(v(dut_n4)-v(vout)))
bvgs_last vgs_last 0 v=v(xdut.g4)-min(v(dut_n4),v(vout))
bvds_last vds_last 0 v=abs(v(dut_n4)-v(vout))
bvgs_start vgs_start 0 v=max(max(max(max(v(xstart.g0)-min(v(vdd),v(start_n1)),v(xstart.g1)-min(v(start_n1),v(start_n2))),v(xstart.g2)-min(v(start_n2),v(start_n3))),v(xstart.g3)-min(v(start_n3),v(start_n4))),v(xstart.g4)-min(v(start_n4),v(vstart)))
bvgb_start vgb_start 0 v=max(max(max(max(v(xstart.g0)-v(start_pw0),v(xstart.g1)-v(start_pw1)),v(xstart.g2)-v(start_pw2)),v(xstart.g3)-v(start_pw3)),v(xstart.g4)-v(start_pw4))
bvds_start vds_start 0 v=max(max(max(max(abs(v(vdd)-v(start_n1)),abs(v(start_n1)-v(start_n2))),abs(v(start_n2)-v(start_n3))),abs(v(start_n3)-v(start_n4))),abs(v(start_n4)-v(vstart)))

* stress of the auxiliary, well, n5 and precharge devices
bvgs_aux_hold vgs_aux_hold 0 v=max(max(max(max(max(max(max(max(v(dut_n1)-min(v(vdd),v(xdut.g0)),v(dut_n2)-min(v(dut_n1),v(xdut.g1))),v(dut_n3)-min(v(dut_n2),v(xdut.g2))),v(dut_n4)-min(v(dut_n3),v(xdut.g3))),v(xdut.n5)-min(v(dut_n4),v(xdut.g4))),v(xdut.g4)-min(v(vout),v(xdut.n5))),v(vdd)-v(dut_n1)),v(vdd)-v(dut_n2)),v(vdd)-v(dut_n3))
bvgb_aux_hold vgb_aux_hold 0 v=max(max(max(max(max(max(max(max(max(max(max(v(dut_n1)-v(dut_pa0),v(xdut.g0)-v(dut_pa0)),v(dut_n2)-v(dut_pa1)),v(xdut.g1)-v(dut_pa1)),v(dut_n3)-v(dut_pa2)),v(xdut.g2)-v(dut_pa2)),v(dut_n4)-v(dut_pa3)),v(xdut.g3)-v(dut_pa3)),v(xdut.n5)-v(dut_pa4)),v(xdut.g4)-v(dut_pa4)),v(xdut.g4)-v(dut_pw4)),v(vdd))
bvds_aux_hold vds_aux_hold 0 v=max(max(max(max(max(max(max(max(abs(v(vdd)-v(xdut.g0)),abs(v(dut_n1)-v(xdut.g1))),abs(v(dut_n2)-v(xdut.g2))),abs(v(dut_n3)-v(xdut.g3))),abs(v(dut_n4)-v(xdut.g4))),abs(v(vout)-v(xdut.n5))),abs(v(dut_n1)-v(vdd))),abs(v(dut_n2)-v(vdd))),abs(v(dut_n3)-v(vdd)))
bvgs_aux_start vgs_aux_start 0 v=max(max(max(max(max(max(max(max(v(start_n1)-min(v(vdd),v(xstart.g0)),v(start_n2)-min(v(start_n1),v(xstart.g1))),v(start_n3)-min(v(start_n2),v(xstart.g2))),v(start_n4)-min(v(start_n3),v(xstart.g3))),v(xstart.n5)-min(v(start_n4),v(xstart.g4))),v(xstart.g4)-min(v(vstart),v(xstart.n5))),v(vdd)-v(start_n1)),v(vdd)-v(start_n2)),v(vdd)-v(start_n3))
bvgb_aux_start vgb_aux_start 0 v=max(max(max(max(max(max(max(max(max(max(max(v(start_n1)-v(start_pa0),v(xstart.g0)-v(start_pa0)),v(start_n2)-v(start_pa1)),v(xstart.g1)-v(start_pa1)),v(start_n3)-v(start_pa2)),v(xstart.g2)-v(start_pa2)),v(start_n4)-v(start_pa3)),v(xstart.g3)-v(start_pa3)),v(xstart.n5)-v(start_pa4)),v(xstart.g4)-v(start_pa4)),v(xstart.g4)-v(start_pw4)),v(vdd))
bvds_aux_start vds_aux_start 0 v=max(max(max(max(max(max(max(max(abs(v(vdd)-v(xstart.g0)),abs(v(start_n1)-v(xstart.g1))),abs(v(start_n2)-v(xstart.g2))),abs(v(start_n3)-v(xstart.g3))),abs(v(start_n4)-v(xstart.g4))),abs(v(vstart)-v(xstart.n5))),abs(v(start_n1)-v(vdd))),abs(v(start_n2)-v(vdd))),abs(v(start_n3)-v(vdd)))

* deep n-well junctions: each p-well (pw2dn) and the substrate (ps2dn) against its deep n-well, which
* is VDD for stage 0 and the input node for stages 1 to 4
bfwd0 fwd0 0 v=max(max(v(start_pw0),v(start_pa0)),0)-v(vdd)
bfwd1 fwd1 0 v=max(max(v(start_pw1),v(start_pa1)),0)-v(start_n1)
bfwd2 fwd2 0 v=max(max(v(start_pw2),v(start_pa2)),0)-v(start_n2)
bfwd3 fwd3 0 v=max(max(v(start_pw3),v(start_pa3)),0)-v(start_n3)
bfwd4 fwd4 0 v=max(max(v(start_pw4),v(start_pa4)),0)-v(start_n4)
bfwd fwd 0 v=max(max(max(max(v(fwd0),v(fwd1)),v(fwd2)),v(fwd3)),v(fwd4))
bfwd_hold fwd_hold 0 v=max(max(max(max(max(max(v(dut_pw0),v(dut_pa0)),0)-v(vdd),max(max(v(dut_pw1),v(dut_pa1)),0)-v(dut_n1)),max(max(v(dut_pw2),v(dut_pa2)),0)-v(dut_n2)),max(max(v(dut_pw3),v(dut_pa3)),0)-v(dut_n3)),max(max(v(dut_pw4),v(dut_pa4)),0)-v(dut_n4))

.tran 0.1n 4u

.control
set num_threads=1
save i(vhold) i(vpd) v(vstart) v(boost0) v(boost1) v(boost2) v(boost3) v(boost4) v(vgs_hold) v(vgb_hold) v(vds_hold) v(vgs_last) v(vds_last) v(vgs_start) v(vgb_start) v(vds_start) v(fwd) v(fwd0) v(fwd1) v(fwd2) v(fwd3) v(fwd4) v(fwd_hold) v(vgs_aux_hold) v(vgb_aux_hold) v(vds_aux_hold) v(vgs_aux_start) v(vgb_aux_start) v(vds_aux_start)
run

* open-loop current into the held 5.0 V
meas tran iout avg i(vhold) from=3u to=4u
if iout ne 0
  let iout_ua = iout * 1e6
  echo "iout_ua = $&iout_ua"
end

* boosted drive over the last microsecond
meas tran vgs_boost_min0_v min v(boost0) from=3u to=4u
meas tran vgs_boost_min1_v min v(boost1) from=3u to=4u
meas tran vgs_boost_min2_v min v(boost2) from=3u to=4u
meas tran vgs_boost_min3_v min v(boost3) from=3u to=4u
meas tran vgs_boost_min4_v min v(boost4) from=3u to=4u

* start-up, from the first rising edge of p1 (t_phase, 681 ns)
meas tran t48 when v(vstart)=4.8 rise=1
if t48 > 0
  let t_start_us = (t48 - 681e-9) * 1e6
  echo "t_start_us = $&t_start_us"
end
meas tran vstart_max_v max v(vstart)
meas tran dnw_fwd_max_v max v(fwd)
meas tran dnw_fwd_stage0_v max v(fwd0)
meas tran dnw_fwd_stage1_v max v(fwd1)
meas tran dnw_fwd_stage2_v max v(fwd2)
meas tran dnw_fwd_stage3_v max v(fwd3)
meas tran dnw_fwd_stage4_v max v(fwd4)
meas tran dnw_fwd_hold_v max v(fwd_hold)

* current from VDD into a discharged VOUT in power-down
meas tran ipd avg i(vpd) from=3u to=4u
if ipd ne 0
  let ipd_na = ipd * 1e9
  echo "ipd_na = $&ipd_na"
end

* stress over both instances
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
meas tran vgs_aux_hmax max v(vgs_aux_hold)
meas tran vgs_aux_smax max v(vgs_aux_start)
let vgs_aux_max_v = max(vgs_aux_hmax, vgs_aux_smax)
echo "vgs_aux_max_v = $&vgs_aux_max_v"
meas tran vgb_aux_hmax max v(vgb_aux_hold)
meas tran vgb_aux_smax max v(vgb_aux_start)
let vgb_aux_max_v = max(vgb_aux_hmax, vgb_aux_smax)
echo "vgb_aux_max_v = $&vgb_aux_max_v"
meas tran vds_aux_hmax max v(vds_aux_hold)
meas tran vds_aux_smax max v(vds_aux_start)
let vds_aux_max_v = max(vds_aux_hmax, vds_aux_smax)
echo "vds_aux_max_v = $&vds_aux_max_v"
meas tran vgs_last_v max v(vgs_last)
meas tran vds_last_v max v(vds_last)
.endc
.end
