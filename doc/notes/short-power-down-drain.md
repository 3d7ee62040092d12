# Short power-downs drain VOUT

In the first cycle timeline the 0.2 us EN pulse and the one-period RST_N pulse fell 2 to 4 us
before EN fell for good. The discharge switch, sized for the worst corner, takes 250 uA at tt and
removed about 3 V in each short power-down, and VOUT was still recovering when the regulation
windows began, so the furthest window mean read 2.65 V. The pulses now come at 5.5 and 6.5 us, and
the windows slide over 11 to 15 us, which leaves at least two skip periods of settled regulation.
