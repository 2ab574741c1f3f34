v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ondivra__tff_1: E-TSPC toggle flip-flop, Q = CLK / 2
stage 1 S1: pfet (gate S3, W 0.76 L 0.25) over nfet (gate CLK, W 0.55): pre-discharged while CLK is high
stage 2 S2: pfet (gate CLK, W 0.42) precharge over nfet (gate S1, W 0.55)
stage 3 S3: pfet (gate S2, 2 x W 1.255) over nfet (gate CLK, W 0.61); Q = !S3 (W 1.08 / 0.56)} -160 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P1 L=0.25 W=0.76 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=S3}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1N1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1P2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1N2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1P3A L=0.15 W=1.255 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=S3}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=S2}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M1P3B L=0.15 W=1.255 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=S3}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1N3 L=0.15 W=0.61 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=S3}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MOP L=0.15 W=1.08 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 300 0 0 {name=l30 sig_type=std_logic lab=S3}
C {lab_pin.sym} 220 330 0 0 {name=l31 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 300 0 0 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MON L=0.15 W=0.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=S3}
C {lab_pin.sym} 420 330 0 0 {name=l35 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 300 0 0 {name=l36 sig_type=std_logic lab=VNB}
C {ipin.sym} 0 700 0 0 {name=p1 lab=CLK}
C {opin.sym} 200 700 0 0 {name=p2 lab=Q}
C {iopin.sym} 400 700 0 0 {name=p3 lab=VPWR}
C {iopin.sym} 600 700 0 0 {name=p4 lab=VGND}
C {iopin.sym} 800 700 0 0 {name=p5 lab=VPB}
C {iopin.sym} 1000 700 0 0 {name=p6 lab=VNB}
