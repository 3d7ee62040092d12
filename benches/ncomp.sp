negative-output comparator decision time, hysteresis, supply current, enable and input range
xdut vdd 0 vmid en above fujel_ncomp

vsup vdd 0 {vdd}
vmids vmids 0 pwl(0 -0.02 2u -0.02 2.0002u 0.02 3u 0.02 3.0002u -0.02 4u -0.02 4.0002u 0.03 5u 0.03
+ 11u -0.03 17u 0.03 18u 0.03 18.0002u 0.86 19u 0.86 19.0002u -0.55 20u -0.55 20.0002u 0.02 21u 0.02 21.0002u 0.86 23u 0.86)
rmid vmids vmid 10k
vens ens 0 pwl(0 0 1u 0 1.0002u {vdd} 21.5u {vdd} 21.5002u 0 22u 0 22.0002u {vdd})
ren ens en 1k

* next stage: a standard-cell buffer
vload vddl 0 {vdd}
xload above 0 0 vddl vddl yload sky130_fd_sc_hd__buf_1

.csparam supply = {vdd}

.control
set num_threads=1
save above vmid en vsup#branch xdut.tail xdut.o1m xdut.o1p
tran 50p 23u 0 10n
let half = supply / 2

* disabled, vmid below VSS
let idd_off = 0
let above_off = -1
meas tran idd_off avg vsup#branch from=0.5u to=0.95u > /dev/null
meas tran above_off avg above from=0.5u to=0.95u > /dev/null
if above_off > -1
  let idd_off_na = -idd_off * 1e9
  echo "idd_off_na = $&idd_off_na"
  echo "above_off_v = $&above_off"
end

* enable with vmid below VSS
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

* 20 mV steps about VSS
let fall_in = -1
let fall_out = -1
meas tran fall_in when vmid=0 rise=1 td=1.9u > /dev/null
meas tran fall_out when above=half fall=1 td=1.9u > /dev/null
if fall_in > 0 and fall_out > fall_in and fall_out < 2.9e-6
  let t_fall_ns = (fall_out - fall_in) * 1e9
  echo "t_fall_ns = $&t_fall_ns"
end
let rise_in = -1
let rise_out = -1
meas tran rise_in when vmid=0 fall=1 td=2.9u > /dev/null
meas tran rise_out when above=half rise=1 td=2.9u > /dev/null
if rise_in > 0 and rise_out > rise_in and rise_out < 3.9e-6
  let t_rise_ns = (rise_out - rise_in) * 1e9
  echo "t_rise_ns = $&t_rise_ns"
end

* slow ramps, 10 mV/us; the upper trip is where above falls as vmid rises
let trip_down = 1
let trip_up = -1
meas tran trip_down find vmid when above=half rise=1 td=4.5u > /dev/null
meas tran trip_up find vmid when above=half fall=1 td=11u > /dev/null
if trip_up > -0.05 and trip_down < 0.05 and trip_up < 0.05 and trip_down > -0.05
  let hyst_mv = (trip_up - trip_down) * 1e3
  let trip_up_mv = trip_up * 1e3
  let trip_down_mv = trip_down * 1e3
  let trip_mid_mv = (trip_up + trip_down) * 0.5e3
  echo "hyst_mv = $&hyst_mv"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "trip_mid_mv = $&trip_mid_mv"
end

* ends of the input range, then back to 20 mV above VSS
let above_wake = -1
let above_neg = -1
let above_back = -1
meas tran above_wake avg above from=18.5u to=19u > /dev/null
meas tran above_neg avg above from=19.5u to=20u > /dev/null
meas tran above_back avg above from=20.5u to=21u > /dev/null
if above_wake > -1 and above_neg > -1 and above_back > -1
  echo "above_at_860mv_v = $&above_wake"
  echo "above_at_minus550mv_v = $&above_neg"
  echo "above_after_v = $&above_back"
end

* input pair, largest voltage from its gate to its well or drain
let pair_tail = abs(vmid - xdut.tail)
let pair_drain = abs(vmid - xdut.o1m)
let pair_max = vecmax(pair_tail)
let drain_max = vecmax(pair_drain)
if drain_max > pair_max
  let pair_max = drain_max
end
echo "pair_max_v = $&pair_max"

* enable again at wake-up, vmid at 0.86 V
let wake_max = -1
meas tran wake_max max above from=21.9u to=23u > /dev/null
if wake_max > -1
  echo "above_wake_max_v = $&wake_max"
end
.endc
.end
