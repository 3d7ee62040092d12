fujel_neg discharge switch and its level shifter: delay, idle current, discharge, leakage and stress
vdrive drive 0 pwl(0 0 1u 0 1.0002u {vdd} 2u {vdd} 2.0002u 0)

* shifters with VNEG held at 0 V and at -3.45 V, each loaded by a discharge switch and a divider switch gate
vdd0 vdd0 0 {vdd}
xs0 vdd0 0 0 drive out0 outb0 fujel_nshift
xl0 0 out0 0 fujel_ndis
cb0 outb0 0 20f

vdd1 vdd1 0 {vdd}
vneg1 vneg1 0 -3.45
xs1 vdd1 0 vneg1 drive out1 outb1 fujel_nshift
xl1 0 out1 vneg1 fujel_ndis
cb1 outb1 0 20f

* power-down: 20 pF from -3.0 V with the divider's 0.6 uA
vddd vddd 0 {vdd}
vdrive_dis drive_dis 0 pwl(0 0 0.5u 0 0.5002u {vdd})
cout vneg 0 20p
vref vref 0 1.2
rdiv vref vneg 7Meg
xsd vddd 0 vneg drive_dis gd gdb fujel_nshift
xdis 0 gd vneg fujel_ndis
cbd gdb 0 20f
.ic v(vneg)=-3.0

* switch off at -3.3 V
vlk lk 0 -3.3
xlk 0 lk lk fujel_ndis

* stress at VNEG = -3.45 V, the source being the lower diffusion of an NMOS and the higher of a PMOS
bvgs vgs 0 v=max(max(max(abs(v(outb1)-min(v(out1),v(vneg1))),abs(v(out1)-min(v(outb1),v(vneg1)))),max(abs(max(v(vdd1),v(out1))-v(xs1.in_b)),abs(max(v(vdd1),v(outb1))-v(xs1.in_d)))),max(max(abs(max(v(vdd1),v(out1))-v(outb1)),abs(max(v(vdd1),v(outb1))-v(out1))),abs(v(out1)-min(0,v(vneg1)))))
bvgb vgb 0 v=max(max(max(abs(v(outb1)-v(vneg1)),abs(v(out1)-v(vneg1))),max(abs(v(vdd1)-v(xs1.in_b)),abs(v(vdd1)-v(xs1.in_d)))),max(abs(v(vdd1)-v(outb1)),abs(v(vdd1)-v(out1))))
bvds vds 0 v=max(max(max(abs(v(out1)-v(vneg1)),abs(v(outb1)-v(vneg1))),max(abs(v(vdd1)-v(out1)),abs(v(vdd1)-v(outb1)))),abs(v(vneg1)))
bvlv vlv 0 v=max(max(max(abs(v(vdd1)-v(xs1.in_b)),abs(v(xs1.in_b))),max(abs(v(vdd1)-v(xs1.in_d)),abs(v(xs1.in_d)))),max(max(abs(v(vdd1)-v(drive)),abs(v(drive))),max(abs(v(xs1.in_b)-v(drive)),abs(v(xs1.in_d)-v(xs1.in_b)))))

.csparam supply = {vdd}

.control
set num_threads=1
save drive drive_dis out0 outb0 out1 outb1 vneg gd vdd0#branch vdd1#branch vlk#branch vgs vgb vds vlv
tran 100p 3u 0 2n
let half = supply / 2
let mid0 = supply / 2
let mid1 = (supply - 3.45) / 2

* output delays, both outputs, both edges, both VNEG levels
let in_rise = -1
let in_fall = -1
meas tran in_rise when drive=half rise=1 > /dev/null
meas tran in_fall when drive=half fall=1 > /dev/null
let t_out0_rise = -1
let t_outb0_fall = -1
let t_out1_rise = -1
let t_outb1_fall = -1
let t_out0_fall = -1
let t_outb0_rise = -1
let t_out1_fall = -1
let t_outb1_rise = -1
meas tran t_out0_rise when out0=mid0 rise=1 td=0.9u > /dev/null
meas tran t_outb0_fall when outb0=mid0 fall=1 td=0.9u > /dev/null
meas tran t_out1_rise when out1=mid1 rise=1 td=0.9u > /dev/null
meas tran t_outb1_fall when outb1=mid1 fall=1 td=0.9u > /dev/null
meas tran t_out0_fall when out0=mid0 fall=1 td=1.9u > /dev/null
meas tran t_outb0_rise when outb0=mid0 rise=1 td=1.9u > /dev/null
meas tran t_out1_fall when out1=mid1 fall=1 td=1.9u > /dev/null
meas tran t_outb1_rise when outb1=mid1 rise=1 td=1.9u > /dev/null
if in_rise > 0 and in_fall > 0 and t_out0_rise > in_rise and t_outb0_fall > in_rise and t_out1_rise > in_rise and t_outb1_fall > in_rise and t_out0_fall > in_fall and t_outb0_rise > in_fall and t_out1_fall > in_fall and t_outb1_rise > in_fall
  let rise_worst = max(max(t_out0_rise, t_outb0_fall), max(t_out1_rise, t_outb1_fall)) - in_rise
  let fall_worst = max(max(t_out0_fall, t_outb0_rise), max(t_out1_fall, t_outb1_rise)) - in_fall
  let shift_delay_ns = max(rise_worst, fall_worst) * 1e9
  echo "shift_delay_ns = $&shift_delay_ns"
end

* settled supply current, input low then high
let idd0_low = 1
let idd1_low = 1
let idd0_high = 1
let idd1_high = 1
meas tran idd0_low avg vdd0#branch from=0.6u to=0.95u > /dev/null
meas tran idd1_low avg vdd1#branch from=0.6u to=0.95u > /dev/null
meas tran idd0_high avg vdd0#branch from=1.6u to=1.95u > /dev/null
meas tran idd1_high avg vdd1#branch from=1.6u to=1.95u > /dev/null
if idd0_low < 1 and idd1_low < 1 and idd0_high < 1 and idd1_high < 1
  let idd_static_na = -min(min(idd0_low, idd1_low), min(idd0_high, idd1_high)) * 1e9
  echo "idd_static_na = $&idd_static_na"
end

* levels held by the settled outputs
let out1_low = 1
let out1_high = -4
meas tran out1_low find out1 at=0.95u > /dev/null
meas tran out1_high find out1 at=1.95u > /dev/null
if out1_low < 1 and out1_high > -4
  let out_low_mv = (out1_low + 3.45) * 1e3
  let out_high_mv = (supply - out1_high) * 1e3
  echo "out_low_mv = $&out_low_mv"
  echo "out_high_mv = $&out_high_mv"
end

* discharge
let dis_in = -1
meas tran dis_in when drive_dis=half rise=1 > /dev/null
if dis_in > 0
  let t_2us = dis_in + 2u
  let vneg_2us = 1
  meas tran vneg_2us find vneg at=$&t_2us > /dev/null
  if vneg_2us < 1
    let vneg_2us_mv = abs(vneg_2us) * 1e3
    echo "vneg_2us_mv = $&vneg_2us_mv"
  end
end

let ileak = -1
meas tran ileak find vlk#branch at=2.9u > /dev/null
if ileak > -1
  let ileak_na = ileak * 1e9
  echo "ileak_na = $&ileak_na"
end

* stress over the whole run
let vgs_max = -1
let vgb_max = -1
let vds_max = -1
let vlv_max = -1
meas tran vgs_max max vgs > /dev/null
meas tran vgb_max max vgb > /dev/null
meas tran vds_max max vds > /dev/null
meas tran vlv_max max vlv > /dev/null
if vgs_max > 0 and vgb_max > 0 and vds_max > 0 and vlv_max > 0
  echo "vgs_5v_max_v = $&vgs_max"
  echo "vgb_5v_max_v = $&vgb_max"
  echo "vds_5v_max_v = $&vds_max"
  echo "v_lv_max_v = $&vlv_max"
end
.endc
.end
