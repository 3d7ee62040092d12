# Output stage deep n-well and the stage 3 bleed

## Failures

With the precharge diodes and the bleeds of stages 3 and 4 to their p-wells (see the note on the
pump node precharge), whole-macro cycle runs on the schematic stopped with "timestep too small":

- At tt and ss, about 5.9 us into the run, after the 0.2 us EN pulse. The output stage's deep
  n-well was on VOUT, which the discharge switch takes down in about a microsecond. pw4 stayed
  0.32 V above the falling VOUT: Rbleed4 fed charge from g4 into pw4, and the weak bulk switch
  Mbulkb4 at ss could not hold pw4 down to VOUT.
- With the output stage's deep n-well moved to n4 and n4 precharged by a fourth diode, the run
  went past that point and stopped at 15.54 us at ss, in power-down. pw3 stood 0.32 V above n3.
  In power-down n3 and n4 sit at the same level, both well switches of stage 3 are off, and
  Rbleed3 into pw3 forward biased its junction to the deep n-well on n3.

## Fix

- The output stage's deep n-well, its two p-well diodes and the bottoms of Cmid4 and Cwell4 are on
  n4, as in stages 1 to 3. VOUT ties no deep n-well.
- Mpc4 (g5v0d10v5, W = 8 um, L = 0.5 um, diode-connected from VDD) precharges n4 as Mpc1 to Mpc3
  do for their nodes.
- Rbleed3 returns to n3, and Mpre3 is back, as before the precharge change. Rbleed4 stays on pw4,
  the lower of n4 and VOUT, so Mpass4 has no gate-source voltage from the precharged n4 into a
  discharged VOUT.

## Runs

All on the schematic.

Pump bench at ss (`signoff sim signoff/fujel.toml pump --corner ss --samples 0 -j 1 --out
build/pump-ss`): iout_ua 54.41, weakest inner drive (vgs_boost_min3_v) 1.10 V, output switch drive
1.59 V, t_start_us 1.47, ipd_na 0.004. Its start 21 ns after a 20 ns supply ramp gives
dnw_fwd_stage4_v 0.343 V, the largest of the run, where the precharge has had no time to lift n4.
The bench prints this figure with no limit; the cycle bench, which starts the clock from a settled
power-down, carries the row.

Cycle bench, one corner a run (`signoff sim signoff/fujel.toml cycle --corner C --at iload=I
--samples 0 -j 1`), with the clock generator as in the note on clock generator nodes past the
rails:

| run | dnw_fwd_max_v | where | vout_mean_v | t_wake_us | idd_pd_ua |
|---|---|---|---|---|---|
| ss, 20 uA | 0.178 | pw4 junction, 5.69 us | 4.967 | 2.31 | 0.62 |
| ff, 0 uA | 0.221 | deep n-well 4 to substrate, 6.57 us | 5.023 | 1.70 | 0.65 |
| tt, 10 uA | 0.033 | pw4 junction, 2.57 us | 5.010 | 1.90 | 0.61 |

None of the three stopped early, and pdstop at ss and ff (clock stopped as EN falls) gives 1.47
and 0.07 mV on VOUT 2 us after EN falls, with 0.90 and 0.76 uA from the supply including the
sequencer's 0.5 uA budget.

## Later change

Rbleed4 on pw4 charged that well when it floated after a power-down and stopped later runs; the
output switch's gate now bleeds to VSS through about 3 MOhm (see the note on the floating
output-stage p-well).
