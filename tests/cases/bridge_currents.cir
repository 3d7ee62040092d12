a two-bit bridge whose branch currents ngspice names alike
* the test adds a .control block that writes the raw file with every vector saved
va a 0 pulse(0 1.8 10n 1n 1n 20n 50n)
vb b 0 pulse(0 1.8 20n 1n 1n 20n 50n)
abridge_in [a b] [da db] receive
abridge_out [da db] [ya yb] drive
.model receive adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
ra ya 0 1k
rb yb 0 1k
.tran 1n 100n
.end
