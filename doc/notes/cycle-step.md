# Largest step of the cycle deck

The cycle deck runs `.tran 0.1n {t_stop} 0 0.3n`. Points are written every 0.1 ns, no step is
longer than 0.3 ns, and below that the truncation error sets the step. A cycle run at ss with 20 uA
then takes 4 min 3 s by itself (`signoff sim signoff/fujel.toml cycle --corner ss --at iload=20e-6
--samples 0 -j 1`, pump core extracted, tree of d1507fe), against 5 min 36 s when the largest step
was the 0.1 ns print step and all of the run's 226,000 points sat at it.

## Figures against smaller steps

Cycle runs on the tree that brought in the 0.3 ns step and the sequencer's input loads (see the
note on receiver outputs kicked past the rails), pump core extracted, with the `.tran` line edited
for the 0.1 and 0.05 ns columns (`.tran 0.1n {t_stop}` and `.tran 0.05n {t_stop}`), one corner
a run with `signoff sim signoff/fujel.toml cycle --corner C --at iload=I --samples 0 -j 1`, up to
eight side by side:

| figure | ss 20 uA: 0.05 ns | 0.1 ns | 0.3 ns | ss 0 uA: 0.05 ns | 0.1 ns | 0.3 ns | tt 10 uA: 0.1 ns | 0.3 ns | ff 20 uA: 0.1 ns | 0.3 ns | ff 0 uA: 0.05 ns | 0.1 ns | 0.3 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vout_mean_v | 4.9615 | 4.9612 | 4.9652 | 5.0444 | 5.0431 | 5.0432 | 5.0173 | 5.0208 | 4.9838 | 4.9828 | 4.9916 | 4.9937 | 4.9897 |
| idd_reg_ua | 227.32 | 224.75 | 227.30 | 64.05 | 64.04 | 63.68 | 143.72 | 142.89 | 225.34 | 224.53 | 82.02 | 81.77 | 81.96 |
| ripple_mv | 297.55 | 299.49 | 299.31 | 229.08 | 229.56 | 228.89 | 313.14 | 314.59 | 300.79 | 299.04 | 172.46 | 168.66 | 168.81 |
| t_wake_us | 2.4261 | 2.4262 | 2.4257 | 2.0252 | 2.0252 | 2.0250 | 1.8989 | 1.8988 | 1.8980 | 1.8980 | 1.6971 | 1.6971 | 1.6971 |
| v_lv_max_v | 1.8373 | 1.8306 | 1.8258 | 1.8374 | 1.8307 | 1.8258 | 1.9732 | 1.9722 | 2.1928 | 2.1924 | 2.1908 | 2.1908 | 2.1902 |
| vgs_5v_max_v | 2.9410 | 2.9481 | 2.9555 | 3.0050 | 3.0068 | 3.0110 | 3.2545 | 3.2545 | 3.3291 | 3.3310 | 3.3326 | 3.3344 | 3.3375 |
| vgb_5v_max_v | 3.0555 | 3.0563 | 3.0571 | 3.0596 | 3.0604 | 3.0625 | 3.2610 | 3.2662 | 3.4661 | 3.4675 | 3.4308 | 3.4429 | 3.4449 |
| vds_5v_max_v | 5.1238 | 5.1246 | 5.1242 | 5.1645 | 5.1636 | 5.1651 | 5.1979 | 5.1985 | 5.1550 | 5.1536 | 5.1591 | 5.1987 | 5.1982 |
| dnw_fwd_max_v | 0.0336 | 0.0335 | 0.0335 | 0.0335 | 0.0335 | 0.0335 | 0.0343 | 0.0344 | 0.0350 | 0.0350 | 0.0352 | 0.0353 | 0.0353 |
| idd_pd_ua | 0.771 | 0.771 | 0.774 | 0.762 | 0.762 | 0.762 | 0.619 | 0.619 | 0.675 | 0.675 | 0.677 | 0.678 | 0.678 |
| vout_pd_mv | 0.167 | 0.167 | 0.167 | 0.225 | 0.225 | 0.224 | 0.076 | 0.077 | 0.203 | 0.205 | 0.288 | 0.326 | 0.331 |

Each figure was held to 1% of its limit window: 4 mV of the 4.80 to 5.20 V window, 4 uA of iq_reg's
400 uA, 2.5 mV of ripple_stretch's 250 mV, 0.1 us of wake's 10 us, 21 mV of stress_lv's 2.1 V, 55
mV of the 5.5 V gate limits, 60 mV of the 6.0 V drain limit, 3 mV of dnw_forward's 0.3 V and 0.02
uA of pd_current's 2 uA. Where a 0.05 ns run was made, every figure of the 0.3 ns run lies within
that of it, except the ripple at ff with no load (3.7 mV), which no row judges and which the 0.1 ns
run misses by the same amount. Against the 0.1 ns runs the mean moves by 4.0 mV at ss with 20 uA,
3.5 mV at tt with 10 uA and 4.0 mV at ff with no load, which is at the 1% bound, and against the
0.05 ns runs by 1.2 to 3.7 mV. The mean furthest from 5.0 V is the least steady figure, because the
furthest window flips from above to below 5.0 V when one skip burst comes a clock period early. At
ff with no load it moved by 12.5 mV between two 0.1 ns runs that differed only by the 18 fF of
sequencer input loads (the CI run of 991abd1 and the run above).

## Earlier trials

The first larger steps were tried on the schematic of 29f3d47, with 8 fF more on two timer nodes
of the clock generator. There a largest step of 0.25 or 0.5 ns raised the mean at ss with 20 uA by
24 mV, lowered its supply current by 10 uA and its ripple by 40 mV, so the deck kept 0.1 ns. Three
more changes were then tried at ss with 20 uA and did not bring the run under 5 minutes with the
figures held: the KLU solver (321 s against 336 s alone), KLU with device bypass (mean 4 mV and
ripple 18 mV higher) and a power-down held 1 us shorter (idd_pd_ua 2.20 uA, not yet settled).

On the extracted core of 991abd1, before the receiver outputs had their loads, a largest step of
0.5 ns lowered the peak of the 1.8 V pairs at ss with 20 uA by 59 mV and raised iq_reg by 4.2 uA.
Steps of 0.2 and 0.3 ns lowered that peak at ss with no load from 1.908 V to 1.854 and 1.826 V,
because it came from the kick on a bare receiver output (see the note on receiver outputs kicked
past the rails), and the loads fixed that. A 0.2 ns step took 10 to 14% longer than 0.3 ns at ss
and ff with 20 uA.
