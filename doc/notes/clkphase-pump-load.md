# Clock-phase bench on the pump

The clkphase bench loaded p1, p2, b1 and b2 with grounded MIM capacitors. It now drives the pump
core itself, extracted, with its well junctions and VOUT held at 5.0 V through 1 ohm, because in
the macro the pump couples the phases to each other. The supply is held from the start, since
during a ramp from 0 V the clock generator's outputs bump to 0.3 to 0.4 V before its latches
settle, which no macro run sees (the sequencer enables the clock long after the supply).

## Failure

The fixed-level measurement in the deck's control block (crossings at 90% of VDD for the main
phases and 10% for the boosts) read the pump's kicks as edges. When a boost rises, the transfer
pulls the high main phase down to 86 to 89% of VDD for 0.5 to 2 ns, and the low main phase is
lifted to about 11% by the other boost's edge. On the old clock generator with the pump load,
phase_overlap read -3.1 ns and phase_boost_inside -12.6 ns at tt, although swing by swing the
overlap was 2.3 ns and the boost margin 1.6 ns. p1 crossed 90% upward 57 times in the tt run
but made only 29 full rising edges.

## Fix

tools/clkphase_post.py measures the figures from the bench's raw file on full-swing edges with
hysteresis: a rising edge crosses 90% after the signal was last below 10%, a falling edge the
reverse, and the state of a phase is the direction of its last full edge. The limits and the rows
are unchanged. The boost margin still counts a boost that rises while its own phase is not in the
high state, or the other phase not in the low state, as -1 ns. idd_run_ua, which took the load's
charge out of the supply current, cannot be measured with the pump as the load, because the pump
returns charge through the driver PMOS, so the bench prints idd_drive_ua, the whole supply current
of the generator while it drives the pump.

Each clkphase run now takes about 2.3 minutes in place of 1.3.
