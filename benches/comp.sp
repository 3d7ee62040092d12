comparator decision time, hysteresis, supply current and enable
xdut vdd 0 vfb vref en above fujel_comp

vsup vdd 0 {vdd}
vrefs vrefs 0 1.2
rref vrefs vref 10k
vfbs vfbs 0 pwl(0 1.22 2u 1.22 2.0002u 1.18 3u 1.18 3.0002u 1.22 4u 1.22 4.0002u 1.17 5u 1.17 11u 1.23 17u 1.17)
rfb vfbs vfb 10k
vens ens 0 pwl(0 0 1u 0 1.0002u {vdd})
ren ens en 1k

* next stage: clock-gate latch input and a standard-cell input
vload vddl 0 {vdd}
cload above 0 10f
xload above 0 0 vddl vddl yload sky130_fd_sc_hd__inv_1

.csparam supply = {vdd}

.control
set num_threads=1
save above vfb en vsup#branch
tran 50p 17u 0 10n
let half = supply / 2

* disabled, vfb above VREF
let idd_off = 0
let above_off = -1
meas tran idd_off avg vsup#branch from=0.5u to=0.95u > /dev/null
meas tran above_off avg above from=0.5u to=0.95u > /dev/null
if above_off > -1
  let idd_off_na = -idd_off * 1e9
  echo "idd_off_na = $&idd_off_na"
  echo "above_off_v = $&above_off"
end

* enable with vfb above VREF
let en_in = -1
let en_out = -1
meas tran en_in when en=half rise=1 > /dev/null
meas tran en_out when above=half rise=1 > /dev/null
if en_in > 0 and en_out > en_in
  let t_enable_ns = (en_out - en_in) * 1e9
  echo "t_enable_ns = $&t_enable_ns"
end

let idd_on = 0
meas tran idd_on avg vsup#branch from=1.5u to=1.95u > /dev/null
if idd_on < 0
  let idd_ua = -idd_on * 1e6
  echo "idd_ua = $&idd_ua"
end

* 20 mV overdrive steps
let fall_in = -1
let fall_out = -1
meas tran fall_in when vfb=1.2 fall=1 td=1.9u > /dev/null
meas tran fall_out when above=half fall=1 td=1.9u > /dev/null
if fall_in > 0 and fall_out > fall_in and fall_out < 2.9e-6
  let t_fall_ns = (fall_out - fall_in) * 1e9
  echo "t_fall_ns = $&t_fall_ns"
end
let rise_in = -1
let rise_out = -1
meas tran rise_in when vfb=1.2 rise=1 td=2.9u > /dev/null
meas tran rise_out when above=half rise=1 td=2.9u > /dev/null
if rise_in > 0 and rise_out > rise_in and rise_out < 3.9e-6
  let t_rise_ns = (rise_out - rise_in) * 1e9
  echo "t_rise_ns = $&t_rise_ns"
end

* slow ramps, 10 mV/us
let trip_up = -1
let trip_down = -1
meas tran trip_up find vfb when above=half rise=1 td=4.5u > /dev/null
meas tran trip_down find vfb when above=half fall=1 td=11u > /dev/null
if trip_up > 0 and trip_down > 0
  let hyst_mv = (trip_up - trip_down) * 1e3
  let trip_up_mv = (trip_up - 1.2) * 1e3
  let trip_down_mv = (trip_down - 1.2) * 1e3
  echo "hyst_mv = $&hyst_mv"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
end
.endc
.end
