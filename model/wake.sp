fujel model bench: whole-macro wake-up on transistors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fujel_glue.spice
.include fujel.spice

.param iload=20u t_en=0.5u t_edge=200p

vsupply vdd 0 {vdd}

* radio side, as in the cycle bench
vclk clk_src 0 pulse(0 {vdd} 10n {t_edge} {t_edge} {20n-t_edge} 40n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren en_src en 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vref ref_src 0 1.2
rref ref_src vref 1k

xdut vdd 0 vout clk en rst_n vref ready fujel

cout vout 0 20p
bload vout 0 i={iload}*tanh(v(vout)/0.2)
cready ready 0 20f

.csparam supply = {vdd}

.control
set num_threads=1
save vout en
stop when v(vout) > 4.85
tran 0.1n 10u
let half = supply / 2
meas tran enable when v(en)=half rise=1
meas tran reach when v(vout)=4.8 rise=1
let t_wake = reach - enable
echo "t_wake = $&t_wake"
quit
.endc
.end
