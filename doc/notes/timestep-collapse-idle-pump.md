# Timestep collapse with the pump idle

The first whole-macro runs stopped with "Timestep too small" about 110 ns into the settled
power-down, while nothing switched. Runs without the pump went through. Gear integration and a
looser truncation tolerance for the XSPICE devices (ngspice tightens it to 1 when they are present)
only moved the failure. Bisecting the pump showed that any one stage's p-well diodes were enough to
cause it, and the cause was the diode model's series resistance (see the note on pw2dn series
resistance). The configuration keeps `method=gear xtrtol=7`, which shortened a tt cycle run from
about 6 to about 4.5 minutes.
