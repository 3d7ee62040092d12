# Timer and stack nodes past the rails at ff

With the main phases off the 1.8 V devices (see the note on the main phase drivers), the short
benches at ff (the cycle deck stopped at 1.75 us, and a copy with regulation to 4.3 us and an EN
pulse at 3.6 us, pump core extracted) showed the next nodes in line. At 1.98 V a node kicked
0.12 V past a rail already reaches the 2.1 V of stress_lv.

| node | kick | pair | cause |
|---|---|---|---|
| clr_m (clear stack of the input latch) | -0.12 V | 2.14 V across M171 | M172 turning off as clk_en rises at wake-up, with 8 fF on the node |
| nx (comparator output stack) | +0.13 V | 2.10 V across MNP2 | the enable PMOS turning off with nx at VDD as comp_en falls |
| tl_b, th_b (stop timer outputs) | -0.12 V | 2.10 V across xm44 and xm48 | the reset NMOS discharges tl in 0.5 ns, and the L = 1 inverter's gate couples the fall into its output before it switches |
| n2_b, n1_b (latch PMOS stacks) | +0.11 V | 2.09 V across xm60 | M60 (stop2) turning off with the stack at VDD |
| stop2_m | -0.10 V | 2.08 V across xm45 | M45 (en_h) turning off with the node floating low |

## Fix

- tl and th are reset by an NMOS of 0.42 by 0.5 um in place of 0.84 by 0.15 um, so the timer node
  falls over about 1.5 ns and the inverter follows it. tl_b no longer appears above 2.04 V.
- clr_m carries 32 fF (4 by 4 um MIM) in place of 8 fF, and reads -0.04 V.
- n1_b and n2_b carry 8 fF to VDD, and stop2_m 8 fF to VSS.
- In the comparator the output stack is reordered, with the `ob` PMOS at VDD and the enable PMOS
  next to the output, and nx carries 18 fF to VDD. nx now sits at the output's level when the
  comparator is disabled with `above` low, and is held when it is disabled with `above` high.

On the short benches at ff, with the circuit of 5836e6b, the largest 1.8 V pair is then 2.0846 V, the comparator's bias node nr
kicked 0.105 V below ground as comp_en rises, which was there before and is left as it is. The
whole runs are in the README.

## Failures on the way

- The first comparator fix only reordered the stack. It held nx in the short run, where `above`
  was low as EN fell, but in the run with the EN pulse `above` was high as comp_en fell and nx
  reached 2.151 V (2.144 V across MNP2). The 18 fF went in with it.

## Enable stack node in fujel_neg

The first whole run of fujel_neg on the schematic found the clock generator's enable stack node
en_nm (between M3 on clk_en and M4 on above_b) 0.33 V below ground, 2.31 V across M3 at ff with
10 uA (ncycle, scratch run c2). After the short EN pulse the comparator is enabled while VNEG is
still below its trip, so `above` rises with clk_en already low and M4 turns off with the node
floating. fujel's EN pulse meets the same order only when its comparator decides as fast, which it
did not in the recorded runs. A capacitor of 32 fF (4 by 4 um MIM, Cl6) on en_nm holds it. To VSS,
as clr_m's, it failed fujel's own stress_lv in the clean-clone CI run of dfdd5b6: as `above` fell
at ff with 20 uA, en_n rose 0.12 V above VDD, 2.108 V across M12, because its pull-down through M3
had the capacitor's charge to take first. From en_nm to en_n, the node rides with en_n in fujel and
is held against the kick in fujel_neg. The cycle at ff with 20 uA then reads 2.094 V as before (the
CLK pin gate at the RST_N pulse), and fujel_neg's ncycle at ff 2.096 V with it, as with 8 fF to VSS
(scratch runs under build/dev/ck).

The next whole runs of fujel_neg (ncycle at ff, schematic, scratch runs c6) found the input
latch's stack node lo_p, between M9 on en_n and M10 on CLK, left 0.14 V above VDD with the clock
gated and CLK running after the RST_N pulse, 2.14 V across M10. lo_p carries 8 fF (2 by 2 um MIM)
to VDD, and lo_n, its counterpart between M11 and M12, 8 fF to VSS.
