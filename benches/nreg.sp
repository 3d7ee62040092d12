fujel_neg regulation alone: EN high from the start, the mean over the last microsecond
.include ../spice/fujel_glue.spice
.include ../spice/fujel_neg.spice

.param iload=5u
.param t_en=50n t_reg=2.1u t_off=3.1u t_stop=3.12u
.param t_edge=200p

vsupply vdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 10n {t_edge} {t_edge} {20n-t_edge} 40n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren en_src en 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vref ref_src 0 1.2
rref ref_src vref 1k

xdut vdd 0 vneg clk en rst_n vref ready fujel_neg

cout vneg 0 20p
bload 0 vneg i={iload}*tanh(-v(vneg)/0.2)
cready ready 0 20f

.tran 0.1n {t_stop} 0 0.3n

.meas tran idd_reg avg i(vsupply) from={t_reg} to={t_off}
.meas tran idd_reg_ua param='-idd_reg*1e6'

.control
listing e > nreg.lst
shell python3 $ROOT/tools/saved_deck.py run.sp nreg.lst nreg_saved.sp vneg en xdut.p1 --current vsupply vref
source nreg_saved.sp
run
write nreg.raw
quit
.endc
.end
