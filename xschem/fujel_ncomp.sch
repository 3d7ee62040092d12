v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=vmid}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=comp_en}
C {opin.sym} 0 -120 0 0 {name=p5 lab=above}
T {enable} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=comp_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enp}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=comp_en}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=enn}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {bias} 200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MBS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 220 160 0 0 {name=RB W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=nr}
C {lab_pin.sym} 220 190 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 200 160 0 0 {name=l15 lab=VSS}
T {about 2.7 uA at tt} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MBD W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 180 260 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 220 290 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 220 260 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MBP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 180 360 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 220 390 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 220 360 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MBQ W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 380 60 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MBN W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 380 260 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 420 290 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 420 260 0 0 {name=l31 lab=VSS}
T {the tail must come from VDD, so the bias turns once more through a PMOS diode} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MBU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 380 -80 0 0 {name=l33 lab=comp_en}
C {lab_pin.sym} 420 -110 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 420 -80 0 0 {name=l35 lab=VDD}
T {input stage} 800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -80 0 0 {name=MT W=6 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 0 {name=l36 lab=tail}
C {lab_pin.sym} 1080 -80 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 1120 -110 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1120 -80 0 0 {name=l39 lab=VDD}
T {3x the bias; about 0.4 V across it at ss with the pair's 1.2 V above ground} 1140 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=M1 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l40 lab=o1m}
C {lab_pin.sym} 880 60 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 920 60 0 0 {name=l43 lab=tail}
T {16 um2 for a 3-sigma offset near 7 mV} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=M2 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l44 lab=o1p}
C {lab_pin.sym} 1280 60 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 30 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 1320 60 0 0 {name=l47 lab=tail}
T {standard threshold: the drains sit an lvt diode above ground, which an lvt pair at ff would not allow; n-well at the tail, because vmid at -0.55 V would put 2.5 V between gate and a well at VDD} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l48 lab=o1m}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=o1m}
C {lab_pin.sym} 820 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M3X W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l52 lab=o1m}
C {lab_pin.sym} 980 200 0 0 {name=l53 lab=o1p}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l55 lab=VSS}
T {cross pair half the diodes: gain without a latch, so that a small overdrive never has to lift a collapsed node} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M4X W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l56 lab=o1p}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=o1m}
C {lab_pin.sym} 1220 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l60 lab=o1p}
C {lab_pin.sym} 1380 200 0 0 {name=l61 lab=o1p}
C {lab_pin.sym} 1420 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l63 lab=VSS}
T {long and narrow, because a strongly inverted load adds offset in proportion to 1/L whatever its width; lvt keeps the drains low enough for the pair} 1440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l64 lab=o1m}
C {lab_pin.sym} 780 320 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 820 350 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 820 320 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l68 lab=o1p}
C {lab_pin.sym} 1380 320 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 1420 350 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1420 320 0 0 {name=l71 lab=VSS}
T {hysteresis} 800 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l124 lab=o1m}
C {lab_pin.sym} 980 520 0 0 {name=l125 lab=ob}
C {lab_pin.sym} 1020 550 0 0 {name=l126 lab=hs}
C {lab_pin.sym} 1020 520 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l128 lab=o1p}
C {lab_pin.sym} 1180 520 0 0 {name=l129 lab=o2}
C {lab_pin.sym} 1220 550 0 0 {name=l130 lab=hs}
C {lab_pin.sym} 1220 520 0 0 {name=l131 lab=VSS}
T {the sink follows the decision to the losing side, so the input must overcome it to turn back} 1240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=MHS W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l132 lab=hs}
C {lab_pin.sym} 1080 640 0 0 {name=l133 lab=nbias}
C {lab_pin.sym} 1120 670 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1120 640 0 0 {name=l135 lab=VSS}
T {about 0.1 uA, 1/24 of the bias: 2 mV each side of VSS} 1140 620 0 0 0.2 0.2 {}
T {second stage} 1800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 60 0 0 {name=M6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l76 lab=o2}
C {lab_pin.sym} 1780 60 0 0 {name=l77 lab=n8}
C {lab_pin.sym} 1820 30 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1820 60 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 60 0 0 {name=M8 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l80 lab=n8}
C {lab_pin.sym} 1980 60 0 0 {name=l81 lab=n8}
C {lab_pin.sym} 2020 30 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2020 60 0 0 {name=l83 lab=VDD}
T {lvt with no header: while disabled MD1 and MD2 hold o1p and o1m low, so M5 and M7 are off and their L = 4 um keeps the leakage low; at 1 um2 this mirror gave 2.5 mV of the offset} 2040 40 0 0 0.2 0.2 {}
T {a header on VDD, as in fujel_comp, let vdd2 sag while disabled; at each enable n8 lagged its step, M6 pulled o2 up and o1p's rise pushed it 0.13 V above VDD at ff, and at each disable the header's channel lifted vdd2 0.12 V above VDD} 2040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l84 lab=o2}
C {lab_pin.sym} 1780 200 0 0 {name=l85 lab=o1p}
C {lab_pin.sym} 1820 230 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M7 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l88 lab=n8}
C {lab_pin.sym} 2020 230 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l90 lab=o1m}
C {lab_pin.sym} 2020 200 0 0 {name=l91 lab=VSS}
T {mirrors of the load diodes} 2040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MOP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l92 lab=o2}
C {lab_pin.sym} 1780 320 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 1820 350 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1820 320 0 0 {name=l95 lab=VSS}
T {output gate} 2400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 60 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l96 lab=ob}
C {lab_pin.sym} 2380 60 0 0 {name=l97 lab=o2}
C {lab_pin.sym} 2420 30 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2420 60 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l100 lab=ob}
C {lab_pin.sym} 2380 160 0 0 {name=l101 lab=o2}
C {lab_pin.sym} 2420 190 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2420 160 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 60 0 0 {name=MNP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 90 0 0 {name=l104 lab=nx}
C {lab_pin.sym} 2580 60 0 0 {name=l105 lab=ob}
C {lab_pin.sym} 2620 30 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2620 60 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 160 0 0 {name=MNP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 190 0 0 {name=l108 lab=above}
C {lab_pin.sym} 2580 160 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 2620 130 0 0 {name=l110 lab=nx}
C {lab_pin.sym} 2620 160 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 280 0 0 {name=MNN1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 250 0 0 {name=l112 lab=above}
C {lab_pin.sym} 2580 280 0 0 {name=l113 lab=ob}
C {lab_pin.sym} 2620 310 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2620 280 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 280 0 0 {name=MNN2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 250 0 0 {name=l116 lab=above}
C {lab_pin.sym} 2780 280 0 0 {name=l117 lab=enb}
C {lab_pin.sym} 2820 310 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2820 280 0 0 {name=l119 lab=VSS}
C {capa.sym} 2800 100 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2800 70 0 0 {name=l120 lab=above}
C {lab_pin.sym} 2800 130 0 0 {name=l121 lab=VSS}
T {wire load estimate} 2820 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 100 0 0 {name=Cnx model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 3000 130 0 0 {name=l123 lab=nx}
T {18 fF holds the stack node at VDD when the enable device opens, as in fujel_comp} 2820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 0 0 0 {name=MENPS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 30 0 0 {name=l136 lab=enp}
C {lab_pin.sym} -180 0 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} -140 -30 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} -140 0 0 0 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 220 0 0 {name=MENNS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 190 0 0 {name=l140 lab=enn}
C {lab_pin.sym} -180 220 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -140 250 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} -140 220 0 0 {name=l143 lab=VSS}
T {current-limited, so enb moves over about a nanosecond: a 0.2 ns edge turned MOP off with o2 floating and kicked it 0.22 V below ground, 2.2 V across M6 at ff} -200 270 0 0 0.2 0.2 {}
