stress and ripple case with known peaks
* the test adds the kit's models and a .control block that writes the raw file and the expanded listing

* 5 V NMOS: diffusions swap at 3 us, so its source is the drain pin there
xhva a_d a_g a_s a_b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
va_d a_d 0 pwl(0 0 1u 0 1.1u 5.0 2u 5.0 2.1u 0 5u 0)
va_g a_g 0 pwl(0 0 1u 0 1.1u 2.0 2u 2.0 2.1u 0 3u 0 3.1u 5.2 4u 5.2 4.1u 0)
va_s a_s 0 pwl(0 0 3u 0 3.1u 4.5 4u 4.5 4.1u 0)
va_b a_b 0 0

* 5 V NMOS: larger drain-source, smaller gate-source, peaks in the other order
xhvb b_d b_g 0 b_b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vb_d b_d 0 pwl(0 0 3u 0 3.1u 5.8 4u 5.8 4.1u 0)
vb_g b_g 0 pwl(0 0 1u 0 1.1u 3.1 2u 3.1 2.1u 0)
vb_b b_b 0 pwl(0 0 1u 0 1.1u -1.3 2u -1.3 2.1u 0)

* 5 V PMOS: its source is the higher diffusion
xhvc c_d c_g c_s c_s sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
vc_d c_d 0 pwl(0 0 1u 0 1.1u 4.9 2u 4.9 2.1u 0)
vc_g c_g 0 0
vc_s c_s 0 pwl(0 0 1u 0 1.1u 0.5 2u 0.5 2.1u 0)

* 1.8 V NMOS: the widest pair is drain to bulk
xlva l_d l_g l_s l_b sky130_fd_pr__nfet_01v8 w=1 l=0.15
vl_d l_d 0 pwl(0 0 2u 0 2.1u 1.9 3u 1.9 3.1u 0)
vl_g l_g 0 pwl(0 0 2u 0 2.1u 1.2 3u 1.2 3.1u 0)
vl_s l_s 0 pwl(0 0 2u 0 2.1u 0.2 3u 0.2 3.1u 0)
vl_b l_b 0 pwl(0 0 2u 0 2.1u -0.3 3u -0.3 3.1u 0)

* deep n-well diode forward by 0.35 V for a moment, reverse by 4 V otherwise
xdnw w_p w_n sky130_fd_pr__model__parasitic__diode_pw2dn area=1e12 perim=4e6
vw_p w_p 0 pwl(0 0 4u 0 4.1u 0.35 4.4u 0.35 4.5u 0)
vw_n w_n 0 pwl(0 4 4u 4 4.1u 0 4.4u 0 4.5u 4)

* output: 5.25 V peak and 4.95 V trough inside 1 to 4 us, a 6 V spike outside
vout vout 0 pwl(0 5 0.5u 6 0.6u 5 1u 5 1.5u 5.25 2u 4.95 2.5u 5.1 4u 5.0 5u 5.0)

.tran 10n 5u
.end
