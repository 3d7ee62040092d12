a MOS of no known class
m1 d g 0 0 nokit_nmos w=1u l=1u
.model nokit_nmos nmos level=1
vd d 0 1
vg g 0 1
.tran 10n 100n
.end
