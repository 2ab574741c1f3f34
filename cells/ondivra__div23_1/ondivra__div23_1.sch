v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ondivra__div23_1: E-TSPC divide-by-2/3, one pfet switch wired-OR into FF2's first stage
FF1 (A1, A2, Q1B) and FF2 (B1, B2, Q2B): each as ondivra__tff_1's flip-flop, both stage-1 pfets gated by Q2B
switch: pfet W 0.42 L 0.30 from Q1B to B1, gate MC (MC high: divide by 2; MC low: divide by 3)
Q = !Q2B (W 1.08 / 0.56)} -160 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P1 L=0.25 W=0.76 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1N1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=A1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1P2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=A2}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1N2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=A2}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1P3A L=0.15 W=1.255 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=A2}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M1P3B L=0.15 W=1.255 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1N3 L=0.15 W=0.61 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M2P1 L=0.25 W=0.76 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 sig_type=std_logic lab=B1}
C {lab_pin.sym} 180 300 0 0 {name=l30 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 220 330 0 0 {name=l31 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 300 0 0 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2N1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 sig_type=std_logic lab=B1}
C {lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 330 0 0 {name=l35 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 300 0 0 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M2P2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 sig_type=std_logic lab=B2}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 330 0 0 {name=l39 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 300 0 0 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M2N2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=B2}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 330 0 0 {name=l43 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M2P3A L=0.15 W=1.255 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l45 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 980 300 0 0 {name=l46 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1020 330 0 0 {name=l47 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1020 300 0 0 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M2P3B L=0.15 W=1.255 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M2N3 L=0.15 W=0.61 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l53 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 180 600 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 630 0 0 {name=l55 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 600 0 0 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MSW L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 sig_type=std_logic lab=B1}
C {lab_pin.sym} 380 600 0 0 {name=l58 sig_type=std_logic lab=MC}
C {lab_pin.sym} 420 630 0 0 {name=l59 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} 420 600 0 0 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MOP L=0.15 W=1.08 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 600 0 0 {name=l62 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 620 630 0 0 {name=l63 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 600 0 0 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MON L=0.15 W=0.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 600 0 0 {name=l66 sig_type=std_logic lab=Q2B}
C {lab_pin.sym} 820 630 0 0 {name=l67 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 820 600 0 0 {name=l68 sig_type=std_logic lab=VNB}
C {ipin.sym} 0 1000 0 0 {name=p1 lab=CLK}
C {ipin.sym} 200 1000 0 0 {name=p2 lab=MC}
C {opin.sym} 400 1000 0 0 {name=p3 lab=Q}
C {iopin.sym} 600 1000 0 0 {name=p4 lab=VPWR}
C {iopin.sym} 800 1000 0 0 {name=p5 lab=VGND}
C {iopin.sym} 1000 1000 0 0 {name=p6 lab=VPB}
C {iopin.sym} 1200 1000 0 0 {name=p7 lab=VNB}
