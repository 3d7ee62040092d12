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
T {upper leg} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 40 0 0 {name=RT1 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 20 70 0 0 {name=l2 lab=top1}
C {lab_pin.sym} 0 40 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 140 0 0 {name=RT2 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 110 0 0 {name=l4 lab=top1}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=top2}
C {lab_pin.sym} 0 140 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 240 0 0 {name=RT3 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 210 0 0 {name=l7 lab=top2}
C {lab_pin.sym} 20 270 0 0 {name=l8 lab=top3}
C {lab_pin.sym} 0 240 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 340 0 0 {name=RT4 W=0.35 L=39.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 310 0 0 {name=l10 lab=top3}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=vfb}
C {lab_pin.sym} 0 340 0 0 {name=l12 lab=VSS}
T {trim length, centres the regulation window} 40 320 0 0 0.2 0.2 {}
T {lower leg} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 40 0 0 {name=RB1 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 10 0 0 {name=l13 lab=vfb}
C {lab_pin.sym} 220 70 0 0 {name=l14 lab=bottom}
C {lab_pin.sym} 200 40 0 0 {name=l15 lab=VSS}
T {same segment as the upper leg so the ratio tracks} 240 20 0 0 0.2 0.2 {}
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
