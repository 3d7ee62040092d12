discharge switch saturation current
xdut vout on 0 fujel_dis
vout vout 0 5
von on 0 {vdd}
.op
.control
op
print -i(vout)
.endc
.end
