substrate forward case with known peaks
* the test adds the kit's models and a .control block that writes the raw file and the expanded listing

* 5 V NMOS in the substrate: its source 0.4 V below ground, the drain at 1 V
xsub s_d 0 s_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vs_d s_d 0 pwl(0 0 1u 0 1.1u 1.0 2u 1.0 2.1u 0)
vs_s s_s 0 pwl(0 0 1u 0 1.1u -0.4 2u -0.4 2.1u 0)

* 5 V NMOS in its own p-well at -3 V with both diffusions at -3 V: no substrate junction
xwell w_d 0 w_d pw_w sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vw_d w_d 0 pwl(0 0 1u 0 1.1u -3.0 4u -3.0 4.1u 0)
vw_b pw_w 0 pwl(0 0 1u 0 1.1u -3.0 4u -3.0 4.1u 0)

* 1.8 V NMOS in the substrate, its drain 0.25 V below ground
xlvn n_d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vn_d n_d 0 pwl(0 0 2.5u 0 2.6u -0.25 3.5u -0.25 3.6u 0)

* 1.8 V PMOS with its bulk on ground and its drain 0.6 V below: no NMOS, so left out
xlvp p_d 0 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
vp_d p_d 0 pwl(0 0 2.5u 0 2.6u -0.6 3.5u -0.6 3.6u 0)

.tran 10n 5u
.end
