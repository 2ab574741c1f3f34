v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ondivra__fill_1: no device.
Rails and nwell only: VPWR, VGND, VPB (nwell) and VNB (substrate)
are four separate nets; a short between any two fails LVS.} -220 -260 0 0 0.25 0.25 {}
C {iopin.sym} -100 -100 2 0 {name=p1 lab=VPWR}
C {iopin.sym} -100 100 2 0 {name=p2 lab=VGND}
C {iopin.sym} 100 -100 0 0 {name=p3 lab=VPB}
C {iopin.sym} 100 100 0 0 {name=p4 lab=VNB}
