fujel model bench: comparator, divider and discharge switch

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsup vdd 0 {vdd}

* comparator: enable at 1 us, 20 mV overdrive steps at 2 and 3 us, 10 mV/us ramps from 5 us
xcomp vdd 0 vfb vref en above fujel_comp
vrefs vrefs 0 1.2
rref vrefs vref 10k
vfbs vfbs 0 pwl(0 1.22 2u 1.22 2.0002u 1.18 3u 1.18 3.0002u 1.22 4u 1.22 4.0002u 1.17 5u 1.17 11u 1.23 17u 1.17)
rfb vfbs vfb 10k
vens ens 0 pwl(0 0 1u 0 1.0002u {vdd})
ren ens en 1k
vload vddl 0 {vdd}
cload above 0 10f
xload above 0 0 vddl vddl above_b sky130_fd_sc_hd__inv_1

* divider held at 5.0 V, switch on
vdiv divtop 0 5.0
xdiv divtop divfb divon 0 fujel_div
rdivon ens divon 1k

* discharge switch at 5.0 V and at 0.1 V, gate at supply
vsat satd 0 5.0
xsat satd dison 0 fujel_dis
vlin lind 0 0.1
xlin lind dison 0 fujel_dis
rdison vdd dison 1k

.csparam supply = {vdd}

.control
set num_threads=1
save above vfb en vdiv#branch vsat#branch vlin#branch divfb
tran 50p 17u 0 10n
let half = supply / 2

meas tran en_in when en=half rise=1
meas tran en_out when above=half rise=1
meas tran fall_in when vfb=1.2 fall=1 td=1.9u
meas tran fall_out when above=half fall=1 td=1.9u
meas tran rise_in when vfb=1.2 rise=1 td=2.9u
meas tran rise_out when above=half rise=1 td=2.9u
meas tran trip_up find vfb when above=half rise=1 td=4.5u
meas tran trip_down find vfb when above=half fall=1 td=11u
* the divider's compensation capacitors settle with a time constant of about 1.2 us after its
* switch closes at 1 us, so its ratio and current are read at 16 us
meas tran div_out find v(divfb) at=16u
meas tran div_current find vdiv#branch at=16u
meas tran sat_current find vsat#branch at=1.5u
meas tran lin_current find vlin#branch at=1.5u

let comp_enable = en_out - en_in
let comp_fall = fall_out - fall_in
let comp_rise = rise_out - rise_in
let trip_rise = trip_up - 1.2
let trip_fall = trip_down - 1.2
let div_ratio = 5.0 / div_out
let div_resistance = -5.0 / div_current
let dis_current = -sat_current
let dis_conductance = -lin_current / 0.1
echo "comp_enable = $&comp_enable"
echo "comp_rise = $&comp_rise"
echo "comp_fall = $&comp_fall"
echo "trip_rise = $&trip_rise"
echo "trip_fall = $&trip_fall"
echo "div_ratio = $&div_ratio"
echo "div_resistance = $&div_resistance"
echo "dis_current = $&dis_current"
echo "dis_conductance = $&dis_conductance"
quit
.endc
.end
