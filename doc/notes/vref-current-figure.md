# Current from VREF in fujel_neg

The first cycle figure for the row on the current drawn from VREF was the largest mean over any
1 us of the run. It read 2.8 to 3.5 uA at every corner in the first whole ncycle runs (scratch runs
c2, schematic), against the 1 uA row, while the divider's own draw with VNEG held at -3.3 V was
0.75 to 0.88 uA (ndiv bench). The excess is the charge that the divider's capacitors take from
VREF as its switch closes at each wake-up: about 3 pC, one microsecond at 3 uA.

The 1 uA row of the architecture is set by the divider's resistance (design review N2), which is
the current a reference buffer must supply in operation. The figure `iref_ua` is therefore the mean
over the regulation window, 0.67 to 0.83 uA in the CI run of 901130e, and the largest 1 us mean is
still printed as `iref_peak_ua` (2.8 to 3.2 uA there) and given in the README, so that the radio's
reference can be sized for the charge at wake-up. This figure was changed after the first runs
were seen; the row's limit was not.
