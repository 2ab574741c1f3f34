v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ondivra__inv_1: Y = !A
nfet W 0.74 L 0.15, pfet W 1.12 L 0.15
VPB = nwell (pfet body), VNB = substrate (nfet body)} -160 -260 0 0 0.3 0.3 {}
N 20 -70 20 0 {lab=Y}
N 20 0 20 70 {lab=Y}
N 20 0 140 0 {lab=Y}
N -20 -100 -20 0 {lab=A}
N -20 0 -20 100 {lab=A}
N -120 0 -20 0 {lab=A}
N 20 -160 20 -130 {lab=VPWR}
N 20 130 20 160 {lab=VGND}
N 20 -100 80 -100 {lab=VPB}
N 20 100 80 100 {lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=1.12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 140 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -160 3 0 {name=p3 lab=VPWR}
C {iopin.sym} 20 160 1 0 {name=p4 lab=VGND}
C {iopin.sym} 80 -100 0 0 {name=p5 lab=VPB}
C {iopin.sym} 80 100 0 0 {name=p6 lab=VNB}
