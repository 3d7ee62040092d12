# Largest step of the cycle deck

The cycle deck runs `.tran 0.1n {t_stop}`, which also holds ngspice's largest step to 0.1 ns. A
larger largest step was tried as the fourth argument of `.tran`, with every figure compared with
the 0.1 ns run and held to 1% of its limit window (4 mV of the 4.80 to 5.20 V window, 4 uA of
iq_reg's 400 uA, 2.5 mV of ripple_stretch's 250 mV, 3 mV of the 0.3 V of dnw_forward, 21 mV of
stress_lv's 2.1 V, 0.1 us of wake's 10 us).

Runs on the schematic of 29f3d47 with 8 fF more on two timer nodes of the clock generator (tl_b
and th_b, removed afterwards; see the note on clock generator nodes past the rails), one corner a
run with
`signoff sim signoff/fujel.toml cycle --corner C --at iload=I --samples 0 -j 1`, eight runs side by
side on 8 cores:

| figure | tt 10 uA: 0.1 ns | 0.25 ns | 0.5 ns | ss 20 uA: 0.05 ns | 0.1 ns | 0.25 ns | 0.5 ns |
|---|---|---|---|---|---|---|---|
| vout_mean_v | 5.0093 | 5.0067 | 5.0075 | 4.9671 | 4.9661 | 4.9897 | 4.9903 |
| idd_reg_ua | 131.17 | 130.73 | 130.54 | 206.04 | 205.50 | 195.90 | 195.46 |
| ripple_mv | 270.58 | 272.40 | 272.44 | 310.38 | 310.89 | 271.14 | 271.03 |
| t_wake_us | 1.8988 | 1.8987 | 1.8987 | 2.3051 | 2.3052 | 2.3050 | 2.3050 |
| dnw_fwd_max_v | 0.0324 | 0.0325 | 0.0327 | 0.1761 | 0.1777 | 0.1788 | 0.1892 |
| v_lv_max_v | 1.9916 | 1.9921 | 1.9919 | 1.9395 | 1.9193 | 1.9197 | 1.8704 |
| run time | 5 min 28 s | 3 min 38 s | 3 min 2 s | | 6 min 7 s | 4 min 6 s | 3 min 54 s |

At tt both larger steps hold every figure. At ss with 20 uA they do not: the mean is 24 mV
higher, the supply current 10 uA lower and the ripple 40 mV lower, because the skip pattern
changes once the pump's transfers are resolved more coarsely. The 0.05 ns run at ss agrees with
the 0.1 ns run within the same 1% on every figure, so the 0.1 ns run is the converged one. The
deck keeps `.tran 0.1n {t_stop}`, and the run time stays at about 5 to 6 minutes a run with eight
side by side. The deck already saves only the device terminals that the figures read (see the
`.control` block of the deck).

## Other ways tried to shorten the run

With the step held at 0.1 ns, a cycle run at ss with 20 uA keeps about 228,000 time points, every
one of them at the largest step, and its time goes into device evaluation. Three more changes were
tried at ss with 20 uA (`--corner ss --at iload=20e-6 --samples 0 -j 1`), on the schematic of
90be2c3 for the solver and of a5a29ab for the others:

| change | run time | effect on the figures |
|---|---|---|
| KLU solver (`klu` in the options) | 321 s alone, against 336 s alone without it | idd_reg_ua 207.8 against 211.7 uA and ripple 299 against 301 mV in a side-by-side pair, within 1% of their windows |
| KLU and device bypass (`bypass=1`) | 254 s with three runs side by side | mean VOUT 4 mV higher, ripple 18 mV higher, over 1% of their windows |
| power-down held 1 us shorter (idd_pd over 18.5 to 19.5 us) | 326 s with three side by side | idd_pd_ua 2.20 uA against 0.74 uA, so the current has not settled by then |

None of them brings the run under 5 minutes with the figures held, so the options stay as they
are, and the run time is recorded as over its aim in the README.
