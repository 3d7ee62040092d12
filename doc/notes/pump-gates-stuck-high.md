# Pump gates stay boosted in power-down

The first cycle run at tt drew 211 uA in settled power-down, and VOUT stayed at 0.63 V against the
discharge switch. The gates of the last three transfer switches held 2.3 to 3.9 V of boosted
charge with every phase low, so the five switches formed a path from VDD to VOUT. Each gate needs
a path that discharges it to its switch's lower diffusion when the clock stops. This is open in
the first-cut pump and is listed in `signoff/pending`.
