# Unknown check on a selected bit in Icarus

The reset test looks at each sequencer output once a nanosecond after RST_N falls and counts the
outputs that are ever X or Z. Its first version called `$isunknown(outputs[5 - i])` inside a
`foreach` loop. Icarus 13.0 returns 1 there for every bit, known or not, so the clean RTL gave
`unknown_outputs = 6` while the six outputs of that lane read 0 and 1. A constant index or the
whole vector gives the right answer.

The selected bit is now copied into a one-bit variable, and `$isunknown` is called on that. The
clean RTL then gives `unknown_outputs = 0` (`signoff sim signoff/fujel.toml seqreset --corner tt`,
RTL simulation).
