fujel_neg whole-macro cycle: wake-up, regulation, short power-downs, power-down
.include ../spice/fujel_glue.spice
.include ../spice/fujel_neg.spice

.param iload=10u
.param t_en=0.2u t_pulse=2.6u t_rst=3.6u t_reg=6.4u t_off=7.9u t_stop=9.95u
.param t_edge=200p

vsupply vdd 0 {vdd}

* radio side: every pin through a source resistance, with real edges
vclk clk_src 0 pulse(0 {vdd} 10n {t_edge} {t_edge} {20n-t_edge} 40n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {t_pulse} {vdd} {t_pulse+t_edge} 0
+ {t_pulse+0.2u} 0 {t_pulse+0.2u+t_edge} {vdd} {t_off} {vdd} {t_off+t_edge} 0)
ren en_src en 1k
vrst rst_src 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+t_edge} 0 {t_rst+40n} 0 {t_rst+40n+t_edge} {vdd})
rrst rst_src rst_n 1k
vref ref_src 0 1.2
rref ref_src vref 1k

xdut vdd 0 vneg clk en rst_n vref ready fujel_neg

* output: 20 pF and the switch's leakage as a source that cannot lift VNEG above ground
cout vneg 0 20p
bload 0 vneg i={iload}*tanh(-v(vneg)/0.2)
cready ready 0 20f

.tran 0.1n {t_stop} 0 0.3n

* supply current in regulation; the settled power-down current is the npdstop bench's, because the
* divider hold keeps the clock running for 4 us after EN falls
.meas tran idd_reg avg i(vsupply) from={t_reg} to={t_off}
.meas tran idd_reg_ua param='-idd_reg*1e6'

* VNEG 2 us after EN falls through half supply, as a magnitude
.meas tran vneg_pd find v(vneg) at={t_off+0.5*t_edge+2u}
.meas tran vneg_pd_mv param='abs(vneg_pd)*1e3'

.control
* rerun as a copy that saves only device terminals, as the fujel cycle bench does
listing e > ncycle.lst
shell python3 $ROOT/tools/saved_deck.py run.sp ncycle.lst ncycle_saved.sp vneg en xdut.p1 --current vsupply vref
source ncycle_saved.sp
run
write ncycle.raw
quit
.endc
.end
