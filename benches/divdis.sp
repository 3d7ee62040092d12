output divider ratio and current, discharge switch current, leakage and discharge
vsup vdd 0 {vdd}

* divider held at 5.0 V
vhold hold 0 5.0
xratio hold fbhold en 0 fujel_div

* discharge switch, on and off at 5.0 V
vsat satd 0 5.0
xsat satd en 0 fujel_dis
voff offd 0 5.0
roff offg 0 1k
xoff offd offg 0 fujel_dis

* power-down: 20 pF from 5.2 V, divider connected, comparator disabled as its load
cout vout 0 20p
xdiv vout vfb en 0 fujel_div
xdis vout dis 0 fujel_dis
xcomp vdd 0 vfb vref 0 above fujel_comp
vref vref 0 1.2
vens ens 0 {vdd}
ren ens en 1k
vdiss diss 0 pwl(0 0 0.2u 0 0.2002u {vdd})
rdis diss dis 1k
.ic v(vout)=5.2 v(vfb)=1.25

.csparam supply = {vdd}

.control
set num_threads=1
save vout vfb dis fbhold vhold#branch vsat#branch voff#branch
tran 1n 2.5u

let ratio = 5.0 / v(fbhold)[0]
let idiv_ua = -vhold#branch[0] * 1e6
let isat_ua = -vsat#branch[0] * 1e6
let ileak_na = -voff#branch[0] * 1e9
echo "ratio = $&ratio"
echo "idiv_ua = $&idiv_ua"
echo "isat_ua = $&isat_ua"
echo "ileak_na = $&ileak_na"

let half = supply / 2
let dis_in = -1
meas tran dis_in when dis=half rise=1 > /dev/null
if dis_in > 0
  let vfb_max = -1
  meas tran vfb_max max vfb from=0 to=2.5u > /dev/null
  if vfb_max > 0
    echo "vfb_max_v = $&vfb_max"
  end
  let t_2us = dis_in + 2u
  let vout_2us = -1
  meas tran vout_2us find vout at=$&t_2us > /dev/null
  if vout_2us > -1
    let vout_2us_mv = vout_2us * 1e3
    echo "vout_2us_mv = $&vout_2us_mv"
  end
end
.endc
.end
