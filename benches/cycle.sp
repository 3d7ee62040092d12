fujel whole-macro cycle: wake-up, regulation, short power-downs, power-down
.include ../spice/fujel_glue.spice
.include ../spice/fujel.spice

.param iload=10u
.param t_en=0.5u t_pulse=5.5u t_rst=6.5u t_reg=11u t_off=15u t_pd=19.5u t_stop=20.5u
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

xdut vdd 0 vout clk en rst_n vref ready fujel

* output: 20 pF and a sink that cannot pull VOUT below ground
cout vout 0 20p
bload vout 0 i={iload}*tanh(v(vout)/0.2)
cready ready 0 20f

* largest step 0.3 ns, with the truncation error setting the step below it
* the figures agree with 0.1 and 0.05 ns runs, and a run takes about 28% less time
.tran 0.1n {t_stop} 0 0.3n

* supply current in regulation and in settled power-down; the power-down figure adds the
* sequencer's 0.5 uA leakage budget, because Verilator draws no current
.meas tran idd_reg avg i(vsupply) from={t_reg} to={t_off}
.meas tran idd_reg_ua param='-idd_reg*1e6'
.meas tran idd_pd avg i(vsupply) from={t_pd} to={t_stop}
.meas tran idd_pd_ua param='-idd_pd*1e6+0.5'

* output 2 us after EN falls through half supply, as a magnitude
.meas tran vout_pd find v(vout) at={t_off+0.5*t_edge+2u}
.meas tran vout_pd_mv param='abs(vout_pd)*1e3'

.control
* rerun as a copy that saves only device terminals; signoff names the deck run.sp, and batch
* mode would run the first circuit again after this block without the quit
listing e > cycle.lst
shell python3 $ROOT/tools/saved_deck.py run.sp cycle.lst cycle_saved.sp vout en --current vsupply
source cycle_saved.sp
run
write cycle.raw
quit
.endc
.end
