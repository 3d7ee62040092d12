v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VOUT}
C {opin.sym} 0 -180 0 0 {name=p2 lab=vfb}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=div_en}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=VSS}
T {upper leg: 22 segments of 160 um, drawn as one row with the lower leg's 7} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 40 0 0 {name=RT1 W=0.35 L=1760 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 20 70 0 0 {name=l2 lab=top1}
C {lab_pin.sym} 0 40 0 0 {name=l3 lab=VSS}
T {11 segments: 4.6 MOhm in all draws 1.1 uA from 5.0 V, a quarter of a 1.16 MOhm divider} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 140 0 0 {name=RT2 W=0.35 L=1760 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 110 0 0 {name=l4 lab=top1}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vfb}
C {lab_pin.sym} 0 140 0 0 {name=l6 lab=VSS}
T {11 segments; ratio 29 / 7 = 4.143} 40 120 0 0 0.2 0.2 {}
T {lower leg} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 40 0 0 {name=RB1 W=0.35 L=1120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 10 0 0 {name=l13 lab=vfb}
C {lab_pin.sym} 220 70 0 0 {name=l14 lab=bottom}
C {lab_pin.sym} 200 40 0 0 {name=l15 lab=VSS}
T {7 segments, the same as the upper leg's so the ratio tracks} 240 20 0 0 0.2 0.2 {}
T {compensation: a capacitive divider in the same ratio, so vfb follows VOUT at once} 400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=Ctop model=cap_mim_m3_1 W=5 L=5 MF=7 spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l22 lab=vfb}
C {lab_pin.sym} 400 190 0 0 {name=l23 lab=VOUT}
T {7 units of 5 by 5 um, 0.37 pF, several times the upper leg's own 0.14 pF to the substrate;
bottom plate on VOUT, which is driven} 420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=Cbot model=cap_mim_m3_1 W=5 L=5 MF=20 spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=vfb}
C {lab_pin.sym} 400 290 0 0 {name=l25 lab=VSS}
T {20 units: the legs' 7 to 22 less about 0.1 pF of the resistors' own capacitance at the tap and the
comparator's input (22 units left vfb 3.6% low after a wake-up at ss, 20 units 1.4%);
to VSS, so it also holds vfb down when the switch opens} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MSW W=25 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l16 lab=bottom}
C {lab_pin.sym} 180 160 0 0 {name=l17 lab=div_en}
C {lab_pin.sym} 220 190 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 220 160 0 0 {name=l19 lab=VSS}
T {on resistance under 0.1% of the lower leg} 240 140 0 0 0.2 0.2 {}
C {capa.sym} 400 60 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=vfb}
C {lab_pin.sym} 400 90 0 0 {name=l21 lab=VSS}
T {wire load estimate} 420 40 0 0 0.2 0.2 {}
