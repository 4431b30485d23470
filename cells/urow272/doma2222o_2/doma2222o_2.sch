v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__doma2222o_2: domino AND-OR 2-2-2-2, AND-OR domino X = A1.A2 + B1.B2 + C1.C2 + D1.D2 (issue 12), footed like domor8_cdf_2 (footer MF), four two-high stacks per term, fast drive sized for 10 fF} 0 -560 0 0 0.4 0.4 {}
T {X = 0 while CLK = 0 (precharge); X = A1.A2 + B1.B2 + C1.C2 + D1.D2 while CLK = 1; inputs low in precharge, stable before CLK rises} 0 -500 0 0 0.25 0.25 {}
T {sizes (um, L = 0.15 everywhere): MP 0.7, MK1 0.42, MNA1_0 0.65, MNA2_0 0.65, MNA1_1 0.65, MNA2_1 0.65, MNA1_2 0.65, MNA2_2 0.65, MNA1_3 0.65, MNA2_3 0.65, MNB1_0 0.65, MNB2_0 0.65, MNB1_1 0.65, MNB2_1 0.65, MNB1_2 0.65, MNB2_2 0.65, MNB1_3 0.65, MNB2_3 0.65, MNC1_0 0.65, MNC2_0 0.65, MNC1_1 0.65, MNC2_1 0.65, MNC1_2 0.65, MNC2_2 0.65, MNC1_3 0.65, MNC2_3 0.65, MND1_0 0.65, MND2_0 0.65, MND1_1 0.65, MND2_1 0.65, MND1_2 0.65, MND2_2 0.65, MND1_3 0.65, MND2_3 0.65, MF 5.85, MIP 6, MIN 0.42} 0 -470 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=A2}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=B1}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=B2}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=C1}
C {ipin.sym} 0 -150 0 0 {name=p6 lab=C2}
C {ipin.sym} 0 -120 0 0 {name=p7 lab=D1}
C {ipin.sym} 0 -90 0 0 {name=p8 lab=D2}
C {ipin.sym} 0 -60 0 0 {name=p9 lab=CLK}
C {iopin.sym} 0 -30 0 0 {name=p10 lab=VGND}
C {iopin.sym} 0 0 0 0 {name=p11 lab=VNB}
C {iopin.sym} 0 30 0 0 {name=p12 lab=VPB}
C {iopin.sym} 0 60 0 0 {name=p13 lab=VPWR}
C {opin.sym} 0 90 0 0 {name=p14 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP L=0.15 W=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMPg lab=CLK}
C {lab_pin.sym} 220 -150 0 1 {name=lMPd lab=dyn}
C {lab_pin.sym} 220 -90 0 1 {name=lMPs lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMPb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMK1g lab=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMK1d lab=dyn}
C {lab_pin.sym} 420 -90 0 1 {name=lMK1s lab=VPWR}
C {lab_pin.sym} 420 -120 0 1 {name=lMK1b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MNA1_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMNA1_0g lab=A1}
C {lab_pin.sym} 620 -150 0 1 {name=lMNA1_0d lab=dyn}
C {lab_pin.sym} 620 -90 0 1 {name=lMNA1_0s lab=s00}
C {lab_pin.sym} 620 -120 0 1 {name=lMNA1_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -120 0 0 {name=MNA2_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMNA2_0g lab=A2}
C {lab_pin.sym} 820 -150 0 1 {name=lMNA2_0d lab=s00}
C {lab_pin.sym} 820 -90 0 1 {name=lMNA2_0s lab=foot}
C {lab_pin.sym} 820 -120 0 1 {name=lMNA2_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=MNA1_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMNA1_1g lab=A1}
C {lab_pin.sym} 1020 -150 0 1 {name=lMNA1_1d lab=dyn}
C {lab_pin.sym} 1020 -90 0 1 {name=lMNA1_1s lab=s01}
C {lab_pin.sym} 1020 -120 0 1 {name=lMNA1_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -120 0 0 {name=MNA2_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=lMNA2_1g lab=A2}
C {lab_pin.sym} 1220 -150 0 1 {name=lMNA2_1d lab=s01}
C {lab_pin.sym} 1220 -90 0 1 {name=lMNA2_1s lab=foot}
C {lab_pin.sym} 1220 -120 0 1 {name=lMNA2_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 140 0 0 {name=MNA1_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=lMNA1_2g lab=A1}
C {lab_pin.sym} 220 110 0 1 {name=lMNA1_2d lab=dyn}
C {lab_pin.sym} 220 170 0 1 {name=lMNA1_2s lab=s02}
C {lab_pin.sym} 220 140 0 1 {name=lMNA1_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=MNA2_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMNA2_2g lab=A2}
C {lab_pin.sym} 420 110 0 1 {name=lMNA2_2d lab=s02}
C {lab_pin.sym} 420 170 0 1 {name=lMNA2_2s lab=foot}
C {lab_pin.sym} 420 140 0 1 {name=lMNA2_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 140 0 0 {name=MNA1_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=lMNA1_3g lab=A1}
C {lab_pin.sym} 620 110 0 1 {name=lMNA1_3d lab=dyn}
C {lab_pin.sym} 620 170 0 1 {name=lMNA1_3s lab=s03}
C {lab_pin.sym} 620 140 0 1 {name=lMNA1_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 140 0 0 {name=MNA2_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=lMNA2_3g lab=A2}
C {lab_pin.sym} 820 110 0 1 {name=lMNA2_3d lab=s03}
C {lab_pin.sym} 820 170 0 1 {name=lMNA2_3s lab=foot}
C {lab_pin.sym} 820 140 0 1 {name=lMNA2_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=MNB1_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=lMNB1_0g lab=B1}
C {lab_pin.sym} 1020 110 0 1 {name=lMNB1_0d lab=dyn}
C {lab_pin.sym} 1020 170 0 1 {name=lMNB1_0s lab=s10}
C {lab_pin.sym} 1020 140 0 1 {name=lMNB1_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 140 0 0 {name=MNB2_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=lMNB2_0g lab=B2}
C {lab_pin.sym} 1220 110 0 1 {name=lMNB2_0d lab=s10}
C {lab_pin.sym} 1220 170 0 1 {name=lMNB2_0s lab=foot}
C {lab_pin.sym} 1220 140 0 1 {name=lMNB2_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MNB1_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=lMNB1_1g lab=B1}
C {lab_pin.sym} 220 370 0 1 {name=lMNB1_1d lab=dyn}
C {lab_pin.sym} 220 430 0 1 {name=lMNB1_1s lab=s11}
C {lab_pin.sym} 220 400 0 1 {name=lMNB1_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNB2_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=lMNB2_1g lab=B2}
C {lab_pin.sym} 420 370 0 1 {name=lMNB2_1d lab=s11}
C {lab_pin.sym} 420 430 0 1 {name=lMNB2_1s lab=foot}
C {lab_pin.sym} 420 400 0 1 {name=lMNB2_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MNB1_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=lMNB1_2g lab=B1}
C {lab_pin.sym} 620 370 0 1 {name=lMNB1_2d lab=dyn}
C {lab_pin.sym} 620 430 0 1 {name=lMNB1_2s lab=s12}
C {lab_pin.sym} 620 400 0 1 {name=lMNB1_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MNB2_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=lMNB2_2g lab=B2}
C {lab_pin.sym} 820 370 0 1 {name=lMNB2_2d lab=s12}
C {lab_pin.sym} 820 430 0 1 {name=lMNB2_2s lab=foot}
C {lab_pin.sym} 820 400 0 1 {name=lMNB2_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MNB1_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=lMNB1_3g lab=B1}
C {lab_pin.sym} 1020 370 0 1 {name=lMNB1_3d lab=dyn}
C {lab_pin.sym} 1020 430 0 1 {name=lMNB1_3s lab=s13}
C {lab_pin.sym} 1020 400 0 1 {name=lMNB1_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MNB2_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=lMNB2_3g lab=B2}
C {lab_pin.sym} 1220 370 0 1 {name=lMNB2_3d lab=s13}
C {lab_pin.sym} 1220 430 0 1 {name=lMNB2_3s lab=foot}
C {lab_pin.sym} 1220 400 0 1 {name=lMNB2_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 660 0 0 {name=MNC1_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 660 0 0 {name=lMNC1_0g lab=C1}
C {lab_pin.sym} 220 630 0 1 {name=lMNC1_0d lab=dyn}
C {lab_pin.sym} 220 690 0 1 {name=lMNC1_0s lab=s20}
C {lab_pin.sym} 220 660 0 1 {name=lMNC1_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 660 0 0 {name=MNC2_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=lMNC2_0g lab=C2}
C {lab_pin.sym} 420 630 0 1 {name=lMNC2_0d lab=s20}
C {lab_pin.sym} 420 690 0 1 {name=lMNC2_0s lab=foot}
C {lab_pin.sym} 420 660 0 1 {name=lMNC2_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 660 0 0 {name=MNC1_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 660 0 0 {name=lMNC1_1g lab=C1}
C {lab_pin.sym} 620 630 0 1 {name=lMNC1_1d lab=dyn}
C {lab_pin.sym} 620 690 0 1 {name=lMNC1_1s lab=s21}
C {lab_pin.sym} 620 660 0 1 {name=lMNC1_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 660 0 0 {name=MNC2_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=lMNC2_1g lab=C2}
C {lab_pin.sym} 820 630 0 1 {name=lMNC2_1d lab=s21}
C {lab_pin.sym} 820 690 0 1 {name=lMNC2_1s lab=foot}
C {lab_pin.sym} 820 660 0 1 {name=lMNC2_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 660 0 0 {name=MNC1_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 660 0 0 {name=lMNC1_2g lab=C1}
C {lab_pin.sym} 1020 630 0 1 {name=lMNC1_2d lab=dyn}
C {lab_pin.sym} 1020 690 0 1 {name=lMNC1_2s lab=s22}
C {lab_pin.sym} 1020 660 0 1 {name=lMNC1_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 660 0 0 {name=MNC2_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=lMNC2_2g lab=C2}
C {lab_pin.sym} 1220 630 0 1 {name=lMNC2_2d lab=s22}
C {lab_pin.sym} 1220 690 0 1 {name=lMNC2_2s lab=foot}
C {lab_pin.sym} 1220 660 0 1 {name=lMNC2_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 920 0 0 {name=MNC1_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 920 0 0 {name=lMNC1_3g lab=C1}
C {lab_pin.sym} 220 890 0 1 {name=lMNC1_3d lab=dyn}
C {lab_pin.sym} 220 950 0 1 {name=lMNC1_3s lab=s23}
C {lab_pin.sym} 220 920 0 1 {name=lMNC1_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 920 0 0 {name=MNC2_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 920 0 0 {name=lMNC2_3g lab=C2}
C {lab_pin.sym} 420 890 0 1 {name=lMNC2_3d lab=s23}
C {lab_pin.sym} 420 950 0 1 {name=lMNC2_3s lab=foot}
C {lab_pin.sym} 420 920 0 1 {name=lMNC2_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 920 0 0 {name=MND1_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 920 0 0 {name=lMND1_0g lab=D1}
C {lab_pin.sym} 620 890 0 1 {name=lMND1_0d lab=dyn}
C {lab_pin.sym} 620 950 0 1 {name=lMND1_0s lab=s30}
C {lab_pin.sym} 620 920 0 1 {name=lMND1_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 920 0 0 {name=MND2_0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 920 0 0 {name=lMND2_0g lab=D2}
C {lab_pin.sym} 820 890 0 1 {name=lMND2_0d lab=s30}
C {lab_pin.sym} 820 950 0 1 {name=lMND2_0s lab=foot}
C {lab_pin.sym} 820 920 0 1 {name=lMND2_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 920 0 0 {name=MND1_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 920 0 0 {name=lMND1_1g lab=D1}
C {lab_pin.sym} 1020 890 0 1 {name=lMND1_1d lab=dyn}
C {lab_pin.sym} 1020 950 0 1 {name=lMND1_1s lab=s31}
C {lab_pin.sym} 1020 920 0 1 {name=lMND1_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 920 0 0 {name=MND2_1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 920 0 0 {name=lMND2_1g lab=D2}
C {lab_pin.sym} 1220 890 0 1 {name=lMND2_1d lab=s31}
C {lab_pin.sym} 1220 950 0 1 {name=lMND2_1s lab=foot}
C {lab_pin.sym} 1220 920 0 1 {name=lMND2_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1180 0 0 {name=MND1_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1180 0 0 {name=lMND1_2g lab=D1}
C {lab_pin.sym} 220 1150 0 1 {name=lMND1_2d lab=dyn}
C {lab_pin.sym} 220 1210 0 1 {name=lMND1_2s lab=s32}
C {lab_pin.sym} 220 1180 0 1 {name=lMND1_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1180 0 0 {name=MND2_2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1180 0 0 {name=lMND2_2g lab=D2}
C {lab_pin.sym} 420 1150 0 1 {name=lMND2_2d lab=s32}
C {lab_pin.sym} 420 1210 0 1 {name=lMND2_2s lab=foot}
C {lab_pin.sym} 420 1180 0 1 {name=lMND2_2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1180 0 0 {name=MND1_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1180 0 0 {name=lMND1_3g lab=D1}
C {lab_pin.sym} 620 1150 0 1 {name=lMND1_3d lab=dyn}
C {lab_pin.sym} 620 1210 0 1 {name=lMND1_3s lab=s33}
C {lab_pin.sym} 620 1180 0 1 {name=lMND1_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1180 0 0 {name=MND2_3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1180 0 0 {name=lMND2_3g lab=D2}
C {lab_pin.sym} 820 1150 0 1 {name=lMND2_3d lab=s33}
C {lab_pin.sym} 820 1210 0 1 {name=lMND2_3s lab=foot}
C {lab_pin.sym} 820 1180 0 1 {name=lMND2_3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1180 0 0 {name=MF L=0.15 W=5.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1180 0 0 {name=lMFg lab=CLK}
C {lab_pin.sym} 1020 1150 0 1 {name=lMFd lab=foot}
C {lab_pin.sym} 1020 1210 0 1 {name=lMFs lab=VGND}
C {lab_pin.sym} 1020 1180 0 1 {name=lMFb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1180 0 0 {name=MIP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1180 0 0 {name=lMIPg lab=dyn}
C {lab_pin.sym} 1220 1150 0 1 {name=lMIPd lab=X}
C {lab_pin.sym} 1220 1210 0 1 {name=lMIPs lab=VPWR}
C {lab_pin.sym} 1220 1180 0 1 {name=lMIPb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1440 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1440 0 0 {name=lMINg lab=dyn}
C {lab_pin.sym} 220 1410 0 1 {name=lMINd lab=X}
C {lab_pin.sym} 220 1470 0 1 {name=lMINs lab=VGND}
C {lab_pin.sym} 220 1440 0 1 {name=lMINb lab=VNB}
