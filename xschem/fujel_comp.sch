v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=vfb}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=VREF}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=comp_en}
C {opin.sym} 0 -100 0 0 {name=p6 lab=above}
T {enable} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=comp_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=comp_en}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {bias} 200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MBS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 220 160 0 0 {name=RB W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=nr}
C {lab_pin.sym} 220 190 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 200 160 0 0 {name=l15 lab=VSS}
T {about 5 uA at tt, mirrored 3x into the tail} 240 140 0 0 0.2 0.2 {}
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
T {input stage} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 60 0 0 {name=M3 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l24 lab=o1m}
C {lab_pin.sym} 380 60 0 0 {name=l25 lab=o1m}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 60 0 0 {name=M3X W=5.6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l28 lab=o1m}
C {lab_pin.sym} 580 60 0 0 {name=l29 lab=o1p}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l31 lab=VDD}
T {cross pair wider than the diodes sets the hysteresis} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=M4X W=5.6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l32 lab=o1p}
C {lab_pin.sym} 780 60 0 0 {name=l33 lab=o1m}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 60 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 60 0 0 {name=M4 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l36 lab=o1p}
C {lab_pin.sym} 980 60 0 0 {name=l37 lab=o1p}
C {lab_pin.sym} 1020 30 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1020 60 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l40 lab=o1m}
C {lab_pin.sym} 380 -80 0 0 {name=l41 lab=comp_en}
C {lab_pin.sym} 420 -110 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 420 -80 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 0 {name=l44 lab=o1p}
C {lab_pin.sym} 980 -80 0 0 {name=l45 lab=comp_en}
C {lab_pin.sym} 1020 -110 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1020 -80 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l48 lab=o1m}
C {lab_pin.sym} 480 200 0 0 {name=l49 lab=vfb}
C {lab_pin.sym} 520 230 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 520 200 0 0 {name=l51 lab=VSS}
T {8 um2 for a 3-sigma offset near 7 mV} 540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M2 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l52 lab=o1p}
C {lab_pin.sym} 880 200 0 0 {name=l53 lab=VREF}
C {lab_pin.sym} 920 230 0 0 {name=l54 lab=tail}
C {lab_pin.sym} 920 200 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MT W=9 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l56 lab=tail}
C {lab_pin.sym} 680 320 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 720 350 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 720 320 0 0 {name=l59 lab=VSS}
T {output stage} 1200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 60 0 0 {name=M5 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l60 lab=o2}
C {lab_pin.sym} 1180 60 0 0 {name=l61 lab=o1m}
C {lab_pin.sym} 1220 30 0 0 {name=l62 lab=vdd2}
C {lab_pin.sym} 1220 60 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 60 0 0 {name=M7 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l64 lab=n8}
C {lab_pin.sym} 1380 60 0 0 {name=l65 lab=o1p}
C {lab_pin.sym} 1420 30 0 0 {name=l66 lab=vdd2}
C {lab_pin.sym} 1420 60 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -80 0 0 {name=MH W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 0 {name=l68 lab=vdd2}
C {lab_pin.sym} 1280 -80 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 1320 -110 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1320 -80 0 0 {name=l71 lab=VDD}
T {standard-threshold header cuts the low-threshold leakage when disabled} 1340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l72 lab=o2}
C {lab_pin.sym} 1180 200 0 0 {name=l73 lab=n8}
C {lab_pin.sym} 1220 230 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l76 lab=n8}
C {lab_pin.sym} 1380 200 0 0 {name=l77 lab=n8}
C {lab_pin.sym} 1420 230 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MOP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l80 lab=o2}
C {lab_pin.sym} 1180 320 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1220 350 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l83 lab=VSS}
T {output gate} 1600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 60 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l84 lab=ob}
C {lab_pin.sym} 1580 60 0 0 {name=l85 lab=o2}
C {lab_pin.sym} 1620 30 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1620 60 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l88 lab=ob}
C {lab_pin.sym} 1580 160 0 0 {name=l89 lab=o2}
C {lab_pin.sym} 1620 190 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 160 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=MNP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l92 lab=nx}
C {lab_pin.sym} 1780 60 0 0 {name=l93 lab=ob}
C {lab_pin.sym} 1820 30 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1820 60 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MNP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l96 lab=above}
C {lab_pin.sym} 1780 160 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 1820 130 0 0 {name=l98 lab=nx}
C {lab_pin.sym} 1820 160 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=MNN1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l100 lab=above}
C {lab_pin.sym} 1780 280 0 0 {name=l101 lab=ob}
C {lab_pin.sym} 1820 310 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1820 280 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MNN2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l104 lab=above}
C {lab_pin.sym} 1980 280 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 2020 310 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2020 280 0 0 {name=l107 lab=VSS}
C {capa.sym} 2000 100 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 2000 70 0 0 {name=l108 lab=above}
C {lab_pin.sym} 2000 130 0 0 {name=l109 lab=VSS}
T {wire load estimate} 2020 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=Cnx model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2200 130 0 0 {name=l111 lab=nx}
T {output stack node, 18 fF to VDD: the enable device turning off with nx at VDD pushed it 0.17 V above VDD at ff; the enable device sits next to the output, so nx is low whenever the comparator is disabled with above low} 2020 160 0 0 0.2 0.2 {}
