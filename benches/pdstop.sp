fujel power-down with the clock stopped as EN falls
.include ../spice/fujel_glue.spice
.include ../spice/fujel.spice

.param iload=0
.param t_en=0.5u t_off=5.01u t_pd=7.5u t_stop=8.5u
.param t_edge=200p

vsupply vdd 0 {vdd}

* the radio stops CLK with its last pulse just before EN falls
vclk clk_src 0 pulse(0 {vdd} 10n {t_edge} {t_edge} {20n-t_edge} 40n 125)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {t_off} {vdd} {t_off+t_edge} 0)
ren en_src en 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vref ref_src 0 1.2
rref ref_src vref 1k

xdut vdd 0 vout clk en rst_n vref ready fujel

cout vout 0 20p
bload vout 0 i={iload}*tanh(v(vout)/0.2)
cready ready 0 20f

.tran 0.1n {t_stop}

.meas tran vout_off find v(vout) at={t_off}
.meas tran vout_pd find v(vout) at={t_off+0.5*t_edge+2u}
.meas tran vout_pd_mv param='abs(vout_pd)*1e3'

* the sequencer's leakage budget is added, because Verilator draws no current
.meas tran idd_pd avg i(vsupply) from={t_pd} to={t_stop}
.meas tran idd_pd_ua param='-idd_pd*1e6+0.5'
.end
