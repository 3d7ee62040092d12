v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VREF}
C {opin.sym} 0 -180 0 0 {name=p2 lab=vmid}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=sw_n}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=VNEG}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=VSS}
T {VDD has no device here} 20 -130 0 0 0.2 0.2 {}
T {switch} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=MSW W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=sw_n}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=top}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VREF}
T {on resistance at VNEG = -3.0 V a small fraction of the upper leg at ss;
n-well on VREF, so gate-bulk stays at VREF - VNEG (4.65 V at -3.45 V)
and the gate has no body effect at wake-up, when VNEG is still 0 V} 40 20 0 0 0.2 0.2 {}
T {upper leg} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 60 0 0 {name=RU[9:0] W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=top,up[8:0]}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=up[8:0],vmid}
C {lab_pin.sym} 200 60 0 0 {name=l7 lab=VSS}
T {10 segments of 160 um} 240 40 0 0 0.2 0.2 {}
T {lower leg} 400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 60 0 0 {name=RL[24:0] W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vmid,low[23:0]}
C {lab_pin.sym} 420 90 0 0 {name=l9 lab=low[23:0],VNEG}
C {lab_pin.sym} 400 60 0 0 {name=l10 lab=VSS}
T {25 segments: ratio 1.2 to 3.0 puts vmid at VSS for VNEG = -3.0 V;
5.6 MOhm in all, above the 5.3 MOhm that keeps VREF under 1 uA at -3.3 V and ff} 440 40 0 0 0.2 0.2 {}
T {compensation: a capacitive divider in the inverse ratio, so vmid follows VNEG at once} 600 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=Cneg model=cap_mim_m3_1 W=5 L=5 MF=24 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l11 lab=vmid}
C {lab_pin.sym} 600 190 0 0 {name=l12 lab=VNEG}
T {24 units of 5 by 5 um, 1.3 pF, eight times the lower leg's own 0.15 pF, so that vmid comes
within 2 mV (at VNEG) of a VNEG step in a nanosecond. Top plate on vmid, bottom plate on VNEG} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=Ctop model=cap_mim_m3_1 W=5 L=5 MF=57 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l13 lab=vmid}
C {lab_pin.sym} 600 290 0 0 {name=l14 lab=top}
T {57 units: 25 to 10 of Cneg less 3 units (0.16 pF) for the poly's own capacitance at vmid,
Cw1 and about 10 fF of comparator gate. Across the upper leg, not to VSS: the switch closing steps
top from 0 V to VREF, and vmid then takes its place at once, where a capacitor to VSS held it at
0 V for microseconds (1.9 us time constant at tt with 10 and 22 units) and the comparator tripped
early at wake-up. Top plate on vmid, bottom plate on top, which the switch drives} 620 260 0 0 0.2 0.2 {}
C {capa.sym} 600 60 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 600 30 0 0 {name=l15 lab=vmid}
C {lab_pin.sym} 600 90 0 0 {name=l16 lab=VSS}
T {wire load estimate} 620 40 0 0 0.2 0.2 {}
