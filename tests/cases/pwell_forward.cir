p-well forward case with known peaks
* the test adds the kit's models and a .control block that writes the raw file and the expanded listing

* well pw_a: 0.45 V over the drain at 1 V, with the source higher at 3 V and 2.0 V drain to source
xpa a_d 0 a_s pw_a sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
va_d a_d 0 pwl(0 0 1u 0 1.1u 1.0 2u 1.0 2.1u 0)
va_s a_s 0 pwl(0 0 1u 0 1.1u 3.0 2u 3.0 2.1u 0)
va_b pw_a 0 pwl(0 0 1u 0 1.1u 1.45 2u 1.45 2.1u 0)

* well pw_b: 0.30 V over the source at 0.5 V, with the drain higher at 5 V and 4.5 V drain to source
xpb b_d 0 b_s pw_b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vb_d b_d 0 pwl(0 0 2.5u 0 2.6u 5.0 3.5u 5.0 3.6u 0)
vb_s b_s 0 pwl(0 0 2.5u 0 2.6u 0.5 3.5u 0.5 3.6u 0)
vb_b pw_b 0 pwl(0 0 2.5u 0 2.6u 0.8 3.5u 0.8 3.6u 0)

* bulk on ground: its source 0.7 V below ground is no isolated well, so it is left out
xpg g_d 0 g_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vg_d g_d 0 pwl(0 0 4u 0 4.1u 2.0 4.5u 2.0 4.6u 0)
vg_s g_s 0 pwl(0 0 4u 0 4.1u -0.7 4.5u -0.7 4.6u 0)

* 5 V PMOS with its n-well 3 V above its diffusions: no p-well
xpp 0 0 0 n_w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
vp_w n_w 0 3.0

* 1.8 V NMOS, so that every stress figure but the p-well one has a device without the wells
xlv l_d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vl_d l_d 0 pwl(0 0 1u 0 1.1u 1.2 2u 1.2 2.1u 0)

.tran 10n 5u
.end
