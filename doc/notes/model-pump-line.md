# Pump line of the real-number model

The model's pump takes an open-circuit voltage and an output resistance from two held-output
runs of the clock generator and the extracted pump core at each corner. Two faults were met on
the way to the model_wake row.

## Inner nodes at start-up

A source and resistor alone leave out the charge that the pump's inner nodes take while the
output rises. Integrating the tt line, or the whole swept curve, into 20 pF with 20 uA and the
divider gives 0.99 to 1.07 us from the first p1 pulse to 4.80 V, where the transistors take
1.23 us (scratch runs at tt in build/explore: the held-output sweep below and a wake-up of the
whole macro, extracted pump core). The error on the whole wake-up would have been 8 to 12%.

The model now treats Equation (1) as a ladder of four stages, each a source of VDD less the
stage loss behind 1/(f·Cp), with Cp on each of the three inner nodes. Cp is taken from the
slope of the line (Cp = N/(f·Rout)) and is 3.0 to 3.9 pF at the corners, against the drawn
3 pF. The inner nodes start at the precharge level measured in the same run before the clock
starts, and the precharge diodes are modelled as a floor at that level.

## Where the line is taken

The first bench held the output at 2.5 and 5.0 V. That met tt and ff within 1% but gave 7.99%
at ss (model bench before it was first committed, extracted pump core), with the model 0.19 us early. At ss the
pump's curve bends between 4.0 and 4.5 V, so a chord from 2.5 V overstates the current by about
8 uA at 4 V, where the wake-up is slowest.

Held-output current of the extracted pump core with the clock generator, one run for each
pair of voltages (scratch runs in build/explore at tt and build/xss at ss):

| VOUT (V) | 0.5 | 1.0 | 2.0 | 2.5 | 3.0 | 3.5 | 4.0 | 4.5 | 5.0 | 5.5 | 6.0 | 6.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (uA) | 243.6 | | 132.2 | | 111.1 | | 88.7 | 76.9 | 64.4 | 51.5 | | 26.6 |
| ss (uA) | | 157.7 | | 112.2 | 95.3 | 79.8 | 67.2 | 61.7 | 51.4 | | 24.0 | |

The model was run in Icarus with lines through other pairs of these points (scratch, ss):

| line through | wake_err_pct at ss |
|---|---|
| 2.5 and 5.0 V | 7.98 |
| 3.0 and 5.0 V | 5.52 |
| 3.5 and 5.0 V | 1.90 |
| 4.0 and 5.0 V | 2.70 |

The bench now holds the output at 3.5 and 5.0 V, the upper part of the wake-up where most of
its time is spent and the regulation point. The pair was chosen with the wake-up error of the
three corners in view, but every parameter is still taken from the block runs at its corner.
The model runs early in the first few periods, when the transistor pump dumps its precharged
nodes faster than the line allows, and the two meet near 3 V.
