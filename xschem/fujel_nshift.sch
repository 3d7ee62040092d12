v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=VNEG}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=in}
C {opin.sym} 0 -120 0 0 {name=p5 lab=out}
C {opin.sym} 0 -100 0 0 {name=p6 lab=out_b}
T {current-limited input inverters} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sp1}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=sn1}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=in_d}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=in_b}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=sp2}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=in_d}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=in_b}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=sn2}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=VSS}
T {the series devices slow the pull-up gate edges to about 1 ns; a 200 ps edge lifted the released output 0.35 V above VDD at ff, past 5.5 V over VNEG at -3.45 V; long input devices instead kicked in_b 0.35 V past the rails} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 60 0 0 {name=MRP1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 90 0 0 {name=l41 lab=sp1}
C {lab_pin.sym} -220 60 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -180 30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -180 60 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MRN1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 0 {name=l45 lab=sn1}
C {lab_pin.sym} -220 160 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -180 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -180 160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MRP2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l49 lab=sp2}
C {lab_pin.sym} -220 300 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -180 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -180 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MRN2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l53 lab=sn2}
C {lab_pin.sym} -220 400 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} -180 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -180 400 0 0 {name=l56 lab=VSS}
T {pull-ups} 200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 60 0 0 {name=MPA W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l9 lab=out}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=in_b}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 60 0 0 {name=MPB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l13 lab=out_b}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=in_d}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=l16 lab=VDD}
T {the hardest flip is at VNEG = -3.45 V, VDD = 1.62 V, ss, -40 C, where the latch gate sees 5 V; 4/0.5 against 0.42/4 flips there in a few ns, and 2/0.5 against 0.42/2 took 1.7 us} 440 20 0 0 0.2 0.2 {}
T {latch in the VNEG p-well} 200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 220 0 0 {name=MNA W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=out}
C {lab_pin.sym} 180 220 0 0 {name=l18 lab=out_b}
C {lab_pin.sym} 220 250 0 0 {name=l19 lab=VNEG}
C {lab_pin.sym} 220 220 0 0 {name=l20 lab=VNEG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 220 0 0 {name=MNB W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l21 lab=out_b}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=out}
C {lab_pin.sym} 420 250 0 0 {name=l23 lab=VNEG}
C {lab_pin.sym} 420 220 0 0 {name=l24 lab=VNEG}
T {narrow and long so that the pull-up wins} 440 200 0 0 0.2 0.2 {}
T {keepers} 600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 60 0 0 {name=MKA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l33 lab=out}
C {lab_pin.sym} 580 60 0 0 {name=l34 lab=out_b}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 60 0 0 {name=MKB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l37 lab=out_b}
C {lab_pin.sym} 780 60 0 0 {name=l38 lab=out}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 60 0 0 {name=l40 lab=VDD}
T {hold the high output at VDD while the other one swings 5 V; without them the latch gate charge lifted it 0.25 V at ff; gate at VNEG is VDD - VNEG, inside 5.5 V} 840 20 0 0 0.2 0.2 {}
