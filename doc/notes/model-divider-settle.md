# Model bench: the divider read before it settled

After the divider became 4.6 MOhm with capacitors across its legs, the model bench failed at every
corner with "the model's VOUT never reached 4.80 V" (whole run on the working tree of that change).
model/blocks.sp read the divider's tap at 1.5 us, 0.5 us after its switch closes. The capacitors
then still held the tap near the top (a ratio of 1.30), because the legs and capacitors settle with
a time constant of about 1.2 us, and the model regulated to a third of the intended VOUT.

The deck now reads the ratio and the current at 16 us, with the switch closed since 1 us: 4.1413,
4.1405 and 4.1414 at tt, ss and ff (model bench in the whole run of 77d4b2a, CI), against 4.1414
from the divdis bench's operating point in the same run. model_wake is 2.58%, 4.96% and 0.44%. The
model's defaults and the parameter table in doc/model.md follow the new tt figures.
