# Pump gates stay boosted in power-down

The first cycle run at tt (schematic) drew 211 uA in settled power-down, and VOUT stayed at 0.63 V against the
discharge switch. The gates of the last three transfer switches held 2.3 to 3.9 V of boosted
charge with every phase low, so the five switches formed a path from VDD to VOUT. Each gate now has
a res_high_po bleed of W = 0.35 um, L = 400 um (about 0.5 us with its capacitors) to its input
node, which returns a trapped boost within a few microseconds and costs about 3 % of each 15 ns
boost. The next cycle run at tt (schematic) drew 1.98 uA in power-down (0.5 uA of it the sequencer's budget)
and VOUT was 5 uV 2 us after EN fell.
