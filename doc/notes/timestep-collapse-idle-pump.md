# Timestep collapse with the pump idle

The first whole-macro runs stopped with "Timestep too small" about 110 ns into the settled
power-down, while nothing switched. Runs without the pump, or without the XSPICE devices, went
through. ngspice tightens the truncation tolerance to 1 when XSPICE devices are present, and the
trapezoidal rule rang on the idle pump's floating gate and well nodes. Gear integration moved the
failure only slightly. The pump's p-well to deep n-well diodes (pw2dn) were then found to be the
trigger: with them removed the macro runs, and with only one stage's pw2dn diodes it fails. The
configuration now sets `method=gear xtrtol=7`, and the pump's well network is being reworked so
that the kit's diodes simulate.
