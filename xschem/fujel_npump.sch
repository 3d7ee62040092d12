v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=p1}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=p2}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=b1}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=b2}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VNEG}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=n1}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=n2}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=n3}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=pw0}
C {iopin.sym} -300 -80 0 0 {name=p12 lab=pw1}
C {iopin.sym} -300 -60 0 0 {name=p13 lab=pw2}
C {iopin.sym} -300 -40 0 0 {name=p14 lab=pw3}
C {iopin.sym} -300 -20 0 0 {name=p15 lab=pa0}
C {iopin.sym} -300 0 0 0 {name=p16 lab=pa1}
C {iopin.sym} -300 20 0 0 {name=p17 lab=pa2}
C {iopin.sym} -300 40 0 0 {name=p18 lab=pa3}
T {stage 0, the switch at VNEG} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Mpass0 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=pw0}
T {W = 16 in four 4 um fingers, so the deep n-well is low; its gate is most of the gate node that Caux must boost, and the transfer still comes within 30 mV of its end in the 13 ns boost at ss with low passives} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 0 0 0 {name=Mbulka0 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 160 -30 0 0 {name=l5 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 160 30 0 0 {name=l7 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 160 0 0 0 {name=l8 sig_type=std_logic lab=pw0}
T {well switch, 40 um in four fingers} 100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 0 0 0 {name=Mbulkb0 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 0 0 0 {name=l10 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 300 0 0 0 {name=l12 sig_type=std_logic lab=pw0}
T {well switch, 40 um in four fingers} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=Maux0 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 20 150 0 0 {name=l13 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} -20 180 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 210 0 0 {name=l15 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 180 0 0 {name=l16 sig_type=std_logic lab=pa0}
T {resets the gate to the input node while the output node is high; its gate loads the output node, W = 4} -40 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 180 0 0 {name=Mauxa0 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 160 150 0 0 {name=l17 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 120 180 0 0 {name=l18 sig_type=std_logic lab=g0}
C {lab_pin.sym} 160 210 0 0 {name=l19 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 160 180 0 0 {name=l20 sig_type=std_logic lab=pa0}
T {well switch, 40 um in four fingers} 100 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 180 0 0 {name=Mauxb0 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 300 150 0 0 {name=l21 sig_type=std_logic lab=g0}
C {lab_pin.sym} 260 180 0 0 {name=l22 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 300 210 0 0 {name=l23 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 300 180 0 0 {name=l24 sig_type=std_logic lab=pa0}
T {well switch, 40 um in four fingers} 240 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 180 0 0 {name=Mpre0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 440 150 0 0 {name=l25 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 400 180 0 0 {name=l26 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 440 210 0 0 {name=l27 sig_type=std_logic lab=g0}
C {lab_pin.sym} 440 180 0 0 {name=l28 sig_type=std_logic lab=pa0}
T {start-up only, minimum} 380 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 180 0 0 {name=Rbleed0 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 150 0 0 {name=l29 sig_type=std_logic lab=g0}
C {lab_pin.sym} 560 210 0 0 {name=l30 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 540 180 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {returns a trapped boost to the input node when the clock stops, slow against the 13 ns boost} 520 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=Caux0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l32 sig_type=std_logic lab=g0}
C {lab_pin.sym} 0 390 0 0 {name=l33 sig_type=std_logic lab=b2}
T {boosts the gate about 1.1 V; the input node recharges it every period, so it loads the pump node like a stray} -40 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 360 0 0 {name=Cblnc0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 330 0 0 {name=l34 sig_type=std_logic lab=g0}
C {lab_pin.sym} 140 390 0 0 {name=l35 sig_type=std_logic lab=p2}
T {minimum, so Caux dominates the gate node} 100 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 360 0 0 {name=Cmid0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l36 sig_type=std_logic lab=pw0}
C {lab_pin.sym} 280 390 0 0 {name=l37 sig_type=std_logic lab=VNEG}
T {minimum} 240 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 360 0 0 {name=Cwell0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l38 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 420 390 0 0 {name=l39 sig_type=std_logic lab=VNEG}
T {minimum} 380 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 540 0 0 {name=Cp1 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 570 0 0 {name=l47 sig_type=std_logic lab=p1}
T {3 pF pump capacitor} 380 585 0 0 0.2 0.2 {}
T {stage 1} 700 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=Mpass1 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 720 -30 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l51 sig_type=std_logic lab=g1}
C {lab_pin.sym} 720 30 0 0 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 0 0 0 {name=l53 sig_type=std_logic lab=pw1}
T {W = 16 in four 4 um fingers, so the deep n-well is low; its gate is most of the gate node that Caux must boost, and the transfer still comes within 30 mV of its end in the 13 ns boost at ss with low passives} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=Mbulka1 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 860 -30 0 0 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 860 30 0 0 {name=l56 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 860 0 0 0 {name=l57 sig_type=std_logic lab=pw1}
T {well switch, 40 um in four fingers} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 0 0 0 {name=Mbulkb1 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1000 -30 0 0 {name=l58 sig_type=std_logic lab=n2}
C {lab_pin.sym} 960 0 0 0 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 30 0 0 {name=l60 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 1000 0 0 0 {name=l61 sig_type=std_logic lab=pw1}
T {well switch, 40 um in four fingers} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 180 0 0 {name=Maux1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 720 150 0 0 {name=l62 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 180 0 0 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 210 0 0 {name=l64 sig_type=std_logic lab=g1}
C {lab_pin.sym} 720 180 0 0 {name=l65 sig_type=std_logic lab=pa1}
T {resets the gate to the input node while the output node is high; its gate loads the output node, W = 4} 660 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 180 0 0 {name=Mauxa1 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 860 150 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 180 0 0 {name=l67 sig_type=std_logic lab=g1}
C {lab_pin.sym} 860 210 0 0 {name=l68 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 860 180 0 0 {name=l69 sig_type=std_logic lab=pa1}
T {well switch, 40 um in four fingers} 800 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 180 0 0 {name=Mauxb1 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1000 150 0 0 {name=l70 sig_type=std_logic lab=g1}
C {lab_pin.sym} 960 180 0 0 {name=l71 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 210 0 0 {name=l72 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1000 180 0 0 {name=l73 sig_type=std_logic lab=pa1}
T {well switch, 40 um in four fingers} 940 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 180 0 0 {name=Mpre1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1140 150 0 0 {name=l74 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1100 180 0 0 {name=l75 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1140 210 0 0 {name=l76 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1140 180 0 0 {name=l77 sig_type=std_logic lab=pa1}
T {start-up only, minimum} 1080 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 180 0 0 {name=Rbleed1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 150 0 0 {name=l78 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1260 210 0 0 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 180 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {returns a trapped boost to the input node when the clock stops, slow against the 13 ns boost} 1220 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 360 0 0 {name=Caux1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l81 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 390 0 0 {name=l82 sig_type=std_logic lab=b1}
T {boosts the gate about 1.1 V; the input node recharges it every period, so it loads the pump node like a stray} 660 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 360 0 0 {name=Cblnc1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 330 0 0 {name=l83 sig_type=std_logic lab=g1}
C {lab_pin.sym} 840 390 0 0 {name=l84 sig_type=std_logic lab=p1}
T {minimum, so Caux dominates the gate node} 800 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 360 0 0 {name=Cmid1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l85 sig_type=std_logic lab=pw1}
C {lab_pin.sym} 980 390 0 0 {name=l86 sig_type=std_logic lab=n1}
T {minimum} 940 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 360 0 0 {name=Cwell1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l87 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1120 390 0 0 {name=l88 sig_type=std_logic lab=n1}
T {minimum} 1080 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 540 0 0 {name=Cp2 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 510 0 0 {name=l95 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 570 0 0 {name=l96 sig_type=std_logic lab=p2}
T {3 pF pump capacitor} 1080 585 0 0 0.2 0.2 {}
T {stage 2} 1400 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=Mpass2 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1420 -30 0 0 {name=l99 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 0 0 0 {name=l100 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 30 0 0 {name=l101 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 0 0 0 {name=l102 sig_type=std_logic lab=pw2}
T {W = 16 in four 4 um fingers, so the deep n-well is low; its gate is most of the gate node that Caux must boost, and the transfer still comes within 30 mV of its end in the 13 ns boost at ss with low passives} 1360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 0 0 0 {name=Mbulka2 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1560 -30 0 0 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1520 0 0 0 {name=l104 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1560 30 0 0 {name=l105 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1560 0 0 0 {name=l106 sig_type=std_logic lab=pw2}
T {well switch, 40 um in four fingers} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mbulkb2 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1700 -30 0 0 {name=l107 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1660 0 0 0 {name=l108 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1700 30 0 0 {name=l109 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1700 0 0 0 {name=l110 sig_type=std_logic lab=pw2}
T {well switch, 40 um in four fingers} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 180 0 0 {name=Maux2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1420 150 0 0 {name=l111 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 180 0 0 {name=l112 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 210 0 0 {name=l113 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 180 0 0 {name=l114 sig_type=std_logic lab=pa2}
T {resets the gate to the input node while the output node is high; its gate loads the output node, W = 4} 1360 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 180 0 0 {name=Mauxa2 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1560 150 0 0 {name=l115 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1520 180 0 0 {name=l116 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1560 210 0 0 {name=l117 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1560 180 0 0 {name=l118 sig_type=std_logic lab=pa2}
T {well switch, 40 um in four fingers} 1500 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 180 0 0 {name=Mauxb2 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1700 150 0 0 {name=l119 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1660 180 0 0 {name=l120 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1700 210 0 0 {name=l121 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1700 180 0 0 {name=l122 sig_type=std_logic lab=pa2}
T {well switch, 40 um in four fingers} 1640 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 180 0 0 {name=Mpre2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 1840 150 0 0 {name=l123 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1800 180 0 0 {name=l124 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1840 210 0 0 {name=l125 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1840 180 0 0 {name=l126 sig_type=std_logic lab=pa2}
T {start-up only, minimum} 1780 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 180 0 0 {name=Rbleed2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 150 0 0 {name=l127 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1960 210 0 0 {name=l128 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1940 180 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {returns a trapped boost to the input node when the clock stops, slow against the 13 ns boost} 1920 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 360 0 0 {name=Caux2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 330 0 0 {name=l130 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1400 390 0 0 {name=l131 sig_type=std_logic lab=b2}
T {boosts the gate about 1.1 V; the input node recharges it every period, so it loads the pump node like a stray} 1360 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 360 0 0 {name=Cblnc2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 330 0 0 {name=l132 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1540 390 0 0 {name=l133 sig_type=std_logic lab=p2}
T {minimum, so Caux dominates the gate node} 1500 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 360 0 0 {name=Cmid2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 330 0 0 {name=l134 sig_type=std_logic lab=pw2}
C {lab_pin.sym} 1680 390 0 0 {name=l135 sig_type=std_logic lab=n2}
T {minimum} 1640 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 360 0 0 {name=Cwell2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l136 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1820 390 0 0 {name=l137 sig_type=std_logic lab=n2}
T {minimum} 1780 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 540 0 0 {name=Cp3 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l144 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1820 570 0 0 {name=l145 sig_type=std_logic lab=p1}
T {3 pF pump capacitor} 1780 585 0 0 0.2 0.2 {}
T {stage 3, the switch at VSS} 2100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mpass3 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2120 -30 0 0 {name=l148 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2080 0 0 0 {name=l149 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2120 30 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l151 sig_type=std_logic lab=pw3}
T {W = 16 in four 4 um fingers, so the deep n-well is low; its gate is most of the gate node that Caux must boost, and the transfer still comes within 30 mV of its end in the 13 ns boost at ss with low passives} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 0 0 0 {name=Mbulka3 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2260 -30 0 0 {name=l152 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2220 0 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 30 0 0 {name=l154 sig_type=std_logic lab=pw3}
C {lab_pin.sym} 2260 0 0 0 {name=l155 sig_type=std_logic lab=pw3}
T {well switch, 40 um in four fingers} 2200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 0 0 0 {name=Mbulkb3 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2400 -30 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 0 0 0 {name=l157 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2400 30 0 0 {name=l158 sig_type=std_logic lab=pw3}
C {lab_pin.sym} 2400 0 0 0 {name=l159 sig_type=std_logic lab=pw3}
T {well switch, 40 um in four fingers} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 180 0 0 {name=Maux3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2120 150 0 0 {name=l160 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2080 180 0 0 {name=l161 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2120 210 0 0 {name=l162 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2120 180 0 0 {name=l163 sig_type=std_logic lab=pa3}
T {resets the gate to the input node while n4 is high, that is while p2 is high and n3 low, W = 4} 2060 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 180 0 0 {name=Mauxa3 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2260 150 0 0 {name=l164 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2220 180 0 0 {name=l165 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2260 210 0 0 {name=l166 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2260 180 0 0 {name=l167 sig_type=std_logic lab=pa3}
T {well switch, 40 um in four fingers} 2200 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 180 0 0 {name=Mauxb3 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2400 150 0 0 {name=l168 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2360 180 0 0 {name=l169 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2400 210 0 0 {name=l170 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2400 180 0 0 {name=l171 sig_type=std_logic lab=pa3}
T {well switch, 40 um in four fingers} 2340 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 180 0 0 {name=Mpre3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}}
C {lab_pin.sym} 2540 150 0 0 {name=l172 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2500 180 0 0 {name=l173 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2540 210 0 0 {name=l174 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2540 180 0 0 {name=l175 sig_type=std_logic lab=pa3}
T {start-up only, minimum} 2480 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2660 180 0 0 {name=Rbleed3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2660 150 0 0 {name=l176 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2660 210 0 0 {name=l177 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2640 180 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {returns a trapped boost to the input node when the clock stops; to n3, not to the p-well, because in power-down n3 and n4 fall together with both well switches off, and a bleed into the p-well would forward its junction} 2620 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 360 0 0 {name=Caux3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 330 0 0 {name=l179 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2100 390 0 0 {name=l180 sig_type=std_logic lab=b1}
T {boosts the gate about 1.1 V; the input node recharges it every period, so it loads the pump node like a stray} 2060 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 360 0 0 {name=Cblnc3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 330 0 0 {name=l181 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2240 390 0 0 {name=l182 sig_type=std_logic lab=p1}
T {minimum, so Caux dominates the gate node} 2200 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 360 0 0 {name=Cmid3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2380 330 0 0 {name=l183 sig_type=std_logic lab=pw3}
C {lab_pin.sym} 2380 390 0 0 {name=l184 sig_type=std_logic lab=n3}
T {minimum} 2340 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 360 0 0 {name=Cwell3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 330 0 0 {name=l185 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2520 390 0 0 {name=l186 sig_type=std_logic lab=n3}
T {minimum} 2480 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 720 0 0 {name=Mfol3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 720 0 0 {name=l332 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2820 750 0 0 {name=l333 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2820 720 0 0 {name=l334 sig_type=std_logic lab=pw3}
T {resets n4 to VSS during each boost, minimum} 2760 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 720 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 690 0 0 {name=l335 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2940 750 0 0 {name=l336 sig_type=std_logic lab=p2}
T {n4 swings a phase above VSS on p2, the other main phase than fujel's n5, because with three stages the last transfer falls in p1's window; it turns Maux3 on in the overlap as in the inner stages} 2900 790 0 0 0.2 0.2 {}
T {The chain of fujel_pump in switched polarity: VNEG is the input end and VSS the output end, so charge is taken} 0 900 0 0 0.2 0.2 {}
T {out of VNEG. Every stage's deep n-well is on VDD, the highest node of the cell, because a deep n-well on a} 0 925 0 0 0.2 0.2 {}
T {negative node would forward its junction to the substrate. No precharge devices: after a power-down every node} 0 950 0 0 0.2 0.2 {}
T {sits at or below VSS, which is the chain's own starting level, and the first p1 edge lifts n1 and n3 at most to VDD.} 0 975 0 0 0.2 0.2 {}
T {The wells differ from fujel_pump's. There Cmid and Cwell (16 and 8 um) keep each p-well near its deep n-well on the} 0 1010 0 0 0.2 0.2 {}
T {input node, but they also lift the well with that node, which puts it 0.9 V forward of the falling output node at a swap.} 0 1035 0 0 0.2 0.2 {}
T {With the deep n-wells on VDD that role is gone: Cmid and Cwell are 2 by 2 um, only so that no p-well is held by its} 0 1060 0 0 0.2 0.2 {}
T {junction alone, whose few picoohm of model resistance stall ngspice, and the well switches are 40 um, which hold} 0 1085 0 0 0.2 0.2 {}
T {every p-well within 0.5 V of the lower node (note on the negative pump's p-wells).} 0 1110 0 0 0.2 0.2 {}
T {The well junctions (p-wells to deep n-wells, deep n-wells to substrate) are not drawn devices, and Magic extracts} 0 1145 0 0 0.2 0.2 {}
T {none of them, so LVS would find them missing. They sit in fujel_npump_wells (spice/fujel_npump_wells.spice), next to} 0 1170 0 0 0.2 0.2 {}
T {every instance of this cell, on the well ports pw0 to pw3 and pa0 to pa3.} 0 1195 0 0 0.2 0.2 {}
