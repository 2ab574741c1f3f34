v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ondivra__tap_1: no device.
The n+ tap ties the nwell (VPB) to VPWR, the p+ tap ties the substrate (VNB) to VGND.
Each tie is drawn as a 0-ohm resistor: Magic writes the same element for two ports
on one net (ext2spice short resistor), so LVS compares the ties.} -220 -300 0 0 0.25 0.25 {}
N -100 -160 0 -160 {lab=VPWR}
N 0 -100 100 -100 {lab=VPB}
N -100 100 0 100 {lab=VGND}
N 0 160 100 160 {lab=VNB}
C {res.sym} 0 -130 0 0 {name=R1 value=0 m=1 footprint=1206 device=resistor}
C {res.sym} 0 130 0 0 {name=R2 value=0 m=1 footprint=1206 device=resistor}
C {iopin.sym} -100 -160 2 0 {name=p1 lab=VPWR}
C {iopin.sym} -100 100 2 0 {name=p2 lab=VGND}
C {iopin.sym} 100 -100 0 0 {name=p3 lab=VPB}
C {iopin.sym} 100 160 0 0 {name=p4 lab=VNB}
