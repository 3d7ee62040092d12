v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 -80 0 0 {name=p2 lab=gate}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=VNEG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M1 W=5 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VNEG}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VNEG}
T {own p-well at VNEG} 140 -20 0 0 0.2 0.2 {}
