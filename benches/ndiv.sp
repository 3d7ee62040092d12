negative divider trip point, VREF current, switch stress, lag on a ramp and settling after a step
vsup vdd 0 {vdd}

* swept for the trip point and VREF current, switch on
vrefdc refdc 0 1.2
rrefdc refdc rdc 1k
vswp ndc 0 -3.0
xdc rdc mdc ndc ndc vdd 0 fujel_ndiv
ccmpdc mdc 0 10f

* switch off at VNEG = 0 V
vrefoff refoff 0 1.2
rrefoff refoff roff 1k
xoff roff moff vdd 0 vdd 0 fujel_ndiv

* both states at the overshoot, -3.45 V
vrefst refst 0 1.2
rrefst refst rst 1k
vlow nlow 0 -3.45
xon rst mon nlow nlow vdd 0 fujel_ndiv
xshut rst mshut vdd nlow vdd 0 fujel_ndiv

* ramp of -1.5 V/us through -3.0 V at 2 us
vrefr refr 0 1.2
rrefr refr rr 1k
vramp nr 0 pwl(0 0 2.2u -3.3)
xramp rr mr nr nr vdd 0 fujel_ndiv
ccmpr mr 0 10f

* 50 mV step in 1 ns at 0.2 us
vrefs refs 0 1.2
rrefs refs rs 1k
vstep ns 0 pwl(0 -2.95 0.2u -2.95 0.201u -3.0)
xstep rs ms ns ns vdd 0 fujel_ndiv
ccmps ms 0 10f

* switch closed at 0.1 us with VNEG still at 0 V, as at wake-up
vrefw refw 0 1.2
rrefw refw rw 1k
vsww sww 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
xwake rw mw sww 0 vdd 0 fujel_ndiv
ccmpw mw 0 10f

.csparam supply = {vdd}

.control
set num_threads=1
save mdc ndc rdc vrefdc#branch vrefoff#branch rst mon mshut nlow xon.top xshut.top xdc.top
dc vswp -3.45 0.05 5m

let trip = 1
meas dc trip when mdc=0 > /dev/null
if trip < 0
  echo "vneg_trip_v = $&trip"
end

let iref = 1
meas dc iref find vrefdc#branch at=-3.3 > /dev/null
if iref < 0
  let iref_ua = -iref * 1e6
  echo "iref_ua = $&iref_ua"
end

let ioff_na = -vrefoff#branch[0] * 1e9
echo "iref_off_na = $&ioff_na"

let wake = -1
meas dc wake find mdc at=0 > /dev/null
if wake > -1
  echo "vmid_wake_v = $&wake"
end

* ideal resistive tap at -3.0 V and its gain
let mid_30 = -9
let mid_29 = -9
let i_30 = 1
let top_30 = -9
let ref_30 = -9
meas dc mid_30 find mdc at=-3.0 > /dev/null
meas dc mid_29 find mdc at=-2.9 > /dev/null
meas dc i_30 find vrefdc#branch at=-3.0 > /dev/null
meas dc top_30 find xdc.top at=-3.0 > /dev/null
meas dc ref_30 find rdc at=-3.0 > /dev/null
let gain = (mid_29 - mid_30) / 0.1
if i_30 < 0
  let ron_kohm = (ref_30 - top_30) / -i_30 / 1e3
  echo "ron_kohm = $&ron_kohm"
end

* switch stress, bulk on VREF
let vgs_on = abs(v(rst)[0] - v(nlow)[0])
let vgs_off = abs(supply - v(rst)[0])
let vds_on = abs(v(rst)[0] - v(xon.top)[0])
let vds_off = abs(v(rst)[0] - v(xshut.top)[0])
let sw_vgs_max = (vgs_on + vgs_off + abs(vgs_on - vgs_off)) / 2
let sw_vds_max = (vds_on + vds_off + abs(vds_on - vds_off)) / 2
let vgd_on = abs(v(nlow)[0] - v(xon.top)[0])
let vgd_off = abs(supply - v(xshut.top)[0])
let sw_vgd_max = (vgd_on + vgd_off + abs(vgd_on - vgd_off)) / 2
echo "sw_vgs_max_v = $&sw_vgs_max"
echo "sw_vds_max_v = $&sw_vds_max"
echo "sw_vgd_max_v = $&sw_vgd_max"
set mid30 = "$&mid_30"
set gain = "$&gain"
set wake = "$&wake"

* lag is positive when vmid reports VNEG late
save mr nr ms ns mw
tran 0.2n 40u 0 0.5n

let t_30 = -1
let mr_30 = -9
meas tran t_30 when nr=-3.0 fall=1 > /dev/null
if t_30 > 0 and $mid30 > -9
  meas tran mr_30 find mr at=$&t_30 > /dev/null
  if mr_30 > -9
    let lag_mv = (mr_30 - $mid30) / $gain * 1e3
    echo "lag_mv = $&lag_mv"
  end
end

if $mid30 > -9
  let err = abs(ms - $mid30) / $gain - 2m
  let t_out = -1
  meas tran t_out when err=0 fall=last > /dev/null
  if t_out > 0.2u and err[length(err) - 1] < 0
    let settle_ns = (t_out - 0.2u) * 1e9
    echo "settle_ns = $&settle_ns"
  end
end

* the tap reaches 95% when the trip it sets is -2.85 V
if $wake > -1
  let t_on = -1
  let mw_95 = 0.95 * $wake
  meas tran t_on when mw=mw_95 rise=1 > /dev/null
  if t_on > 0.1u
    let on_t95_us = (t_on - 0.1u) * 1e6
    echo "on_t95_us = $&on_t95_us"
  end
end
.endc
.end
