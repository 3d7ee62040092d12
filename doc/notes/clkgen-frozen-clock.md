# One pump window after a RST_N pulse

## Failure

The whole signoff run of 29f3d47 (schematic) missed dnw_forward at ff with 20 uA: 0.396 V on the
deep n-well of stage 4 against the substrate at 6.572 us. The cycle bench pulses RST_N low for
40 ns at 6.5 us, while the pump is still waking after the 0.2 us EN pulse (VOUT 0.66 V).

The CLK pin gate closes while RST_N is low and holds the clock generator's CLK high. The input
latch en_l holds while CLK is high, and en_h is open then and follows it, so both kept the enable
of the last rising edge, although clk_en fell at once. The gclk-high timer (stop1) ended the p1
window after 25 ns. When RST_N rose and the gate opened with CLK low, CLK fell, and en_h, now
closed, still held the old enable: p2 and b2 ran one window 10 ns after the release. b2 opened the
output switch, n4 emptied into the low VOUT, and when p2 fell n4 went below ground onto its deep
n-well junction.

## Fix

While stop1 is high and clk_en is low, two series NMOS (1 um each) clear en_l, and en_h follows
through its open latch; a small inverter makes clk_en_b. A running clock never raises stop1, so a
normal stop still ends on whole windows. A first version cleared en_l and en_h on clk_en low
alone: clkphase at tt then cut the window in which clk_en fell and gave phase_boost_inside
0.467 ns against its 1 ns.

## Runs

On the schematic, one corner a run:

| run | figure | before | after |
|---|---|---|---|
| clkphase, tt / ss / ff | boost_margin_ns | 2.11 / 3.45 / 1.48 | 2.11 / 3.45 / 1.48 |
| clkphase, tt / ss / ff | rest_max_v | 2.5e-6 / 0.010 / 2.7e-8 | 2.5e-6 / 0.010 / 2.7e-8 |
| cycle, ff, 20 uA | dnw_fwd_max_v | 0.396 (whole run) | 0.026 (stage 0 aux well at 1.32 us) |
| cycle, ff, 20 uA | v_lv_max_v | 2.232 (whole run) | 2.233 (p2 driver, 7.49 us) |
