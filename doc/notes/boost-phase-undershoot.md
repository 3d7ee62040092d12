# Boost phases pulled below ground

In the first cycle run b1 and b2 reached -0.85 and -0.92 V, because the auxiliary capacitors couple
each gate node's fall back into the boost drivers, whose last stage is n 4 um and p 15 um. The
driver PMOS then saw 2.7 V from VDD to its drain, against 2.1 V for a 1.8 V device. The fix needs
the pump's final gate network and stronger boost drivers together, and it is open.
