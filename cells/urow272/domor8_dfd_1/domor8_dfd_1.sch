v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__domor8_dfd_1: domino OR8, diode-footed domino (dissertation Fig. 2.2/4.5): diode M1, mirror M2, M3 (CLKB) and M4 (X) foot to VGND, clock inverter; keeper MK1 L 0.35 (evaluates with slow inputs at ss)} 0 -560 0 0 0.4 0.4 {}
T {X = 0 while CLK = 0 (precharge); X = A0|..|A7 while CLK = 1; inputs low in precharge, stable before CLK rises} 0 -500 0 0 0.25 0.25 {}
T {sizes (um, L = 0.15 unless given as W/L): MP 0.55, MK1 0.42/0.35, MN0 0.65, MN1 0.65, MN2 0.65, MN3 0.65, MN4 0.65, MN5 0.65, MN6 0.65, MN7 0.65, MP2 0.55, MP3 0.55, MCP 0.55, MCN 0.42, MIP 3, MIN 0.42, M1 15.6, M2 1.3, M3 0.65, M4 0.65} 0 -470 0 0 0.2 0.2 {}
T {mirror ratio M = (W/L)M2 / (W/L)M1 = 0.083} 0 -440 0 0 0.25 0.25 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=A1}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=A2}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=A3}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=A4}
C {ipin.sym} 0 -150 0 0 {name=p6 lab=A5}
C {ipin.sym} 0 -120 0 0 {name=p7 lab=A6}
C {ipin.sym} 0 -90 0 0 {name=p8 lab=A7}
C {ipin.sym} 0 -60 0 0 {name=p9 lab=CLK}
C {iopin.sym} 0 -30 0 0 {name=p10 lab=VGND}
C {iopin.sym} 0 0 0 0 {name=p11 lab=VNB}
C {iopin.sym} 0 30 0 0 {name=p12 lab=VPB}
C {iopin.sym} 0 60 0 0 {name=p13 lab=VPWR}
C {opin.sym} 0 90 0 0 {name=p14 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP L=0.15 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMPg lab=CLK}
C {lab_pin.sym} 220 -150 0 1 {name=lMPd lab=dyn}
C {lab_pin.sym} 220 -90 0 1 {name=lMPs lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMPb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MK1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMK1g lab=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMK1d lab=dyn}
C {lab_pin.sym} 420 -90 0 1 {name=lMK1s lab=VPWR}
C {lab_pin.sym} 420 -120 0 1 {name=lMK1b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MN0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMN0g lab=A0}
C {lab_pin.sym} 620 -150 0 1 {name=lMN0d lab=dyn}
C {lab_pin.sym} 620 -90 0 1 {name=lMN0s lab=foot}
C {lab_pin.sym} 620 -120 0 1 {name=lMN0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -120 0 0 {name=MN1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMN1g lab=A1}
C {lab_pin.sym} 820 -150 0 1 {name=lMN1d lab=dyn}
C {lab_pin.sym} 820 -90 0 1 {name=lMN1s lab=foot}
C {lab_pin.sym} 820 -120 0 1 {name=lMN1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=MN2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMN2g lab=A2}
C {lab_pin.sym} 1020 -150 0 1 {name=lMN2d lab=dyn}
C {lab_pin.sym} 1020 -90 0 1 {name=lMN2s lab=foot}
C {lab_pin.sym} 1020 -120 0 1 {name=lMN2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -120 0 0 {name=MN3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=lMN3g lab=A3}
C {lab_pin.sym} 1220 -150 0 1 {name=lMN3d lab=dyn}
C {lab_pin.sym} 1220 -90 0 1 {name=lMN3s lab=foot}
C {lab_pin.sym} 1220 -120 0 1 {name=lMN3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 140 0 0 {name=MN4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=lMN4g lab=A4}
C {lab_pin.sym} 220 110 0 1 {name=lMN4d lab=dyn}
C {lab_pin.sym} 220 170 0 1 {name=lMN4s lab=foot}
C {lab_pin.sym} 220 140 0 1 {name=lMN4b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=MN5 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMN5g lab=A5}
C {lab_pin.sym} 420 110 0 1 {name=lMN5d lab=dyn}
C {lab_pin.sym} 420 170 0 1 {name=lMN5s lab=foot}
C {lab_pin.sym} 420 140 0 1 {name=lMN5b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 140 0 0 {name=MN6 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=lMN6g lab=A6}
C {lab_pin.sym} 620 110 0 1 {name=lMN6d lab=dyn}
C {lab_pin.sym} 620 170 0 1 {name=lMN6s lab=foot}
C {lab_pin.sym} 620 140 0 1 {name=lMN6b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 140 0 0 {name=MN7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=lMN7g lab=A7}
C {lab_pin.sym} 820 110 0 1 {name=lMN7d lab=dyn}
C {lab_pin.sym} 820 170 0 1 {name=lMN7s lab=foot}
C {lab_pin.sym} 820 140 0 1 {name=lMN7b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=MP2 L=0.15 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=lMP2g lab=CLK}
C {lab_pin.sym} 1020 110 0 1 {name=lMP2d lab=dyn}
C {lab_pin.sym} 1020 170 0 1 {name=lMP2s lab=VPWR}
C {lab_pin.sym} 1020 140 0 1 {name=lMP2b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MP3 L=0.15 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=lMP3g lab=CLK}
C {lab_pin.sym} 1220 110 0 1 {name=lMP3d lab=dyn}
C {lab_pin.sym} 1220 170 0 1 {name=lMP3s lab=VPWR}
C {lab_pin.sym} 1220 140 0 1 {name=lMP3b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MCP L=0.15 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=lMCPg lab=CLK}
C {lab_pin.sym} 220 370 0 1 {name=lMCPd lab=CLKB}
C {lab_pin.sym} 220 430 0 1 {name=lMCPs lab=VPWR}
C {lab_pin.sym} 220 400 0 1 {name=lMCPb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=lMCNg lab=CLK}
C {lab_pin.sym} 420 370 0 1 {name=lMCNd lab=CLKB}
C {lab_pin.sym} 420 430 0 1 {name=lMCNs lab=VGND}
C {lab_pin.sym} 420 400 0 1 {name=lMCNb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MIP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=lMIPg lab=dyn}
C {lab_pin.sym} 620 370 0 1 {name=lMIPd lab=X}
C {lab_pin.sym} 620 430 0 1 {name=lMIPs lab=VPWR}
C {lab_pin.sym} 620 400 0 1 {name=lMIPb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=lMINg lab=dyn}
C {lab_pin.sym} 820 370 0 1 {name=lMINd lab=X}
C {lab_pin.sym} 820 430 0 1 {name=lMINs lab=VGND}
C {lab_pin.sym} 820 400 0 1 {name=lMINb lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=M1 L=0.15 W=15.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=lM1g lab=foot}
C {lab_pin.sym} 1020 370 0 1 {name=lM1d lab=foot}
C {lab_pin.sym} 1020 430 0 1 {name=lM1s lab=VGND}
C {lab_pin.sym} 1020 400 0 1 {name=lM1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M2 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=lM2g lab=foot}
C {lab_pin.sym} 1220 370 0 1 {name=lM2d lab=dyn}
C {lab_pin.sym} 1220 430 0 1 {name=lM2s lab=VGND}
C {lab_pin.sym} 1220 400 0 1 {name=lM2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 660 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 660 0 0 {name=lM3g lab=CLKB}
C {lab_pin.sym} 220 630 0 1 {name=lM3d lab=foot}
C {lab_pin.sym} 220 690 0 1 {name=lM3s lab=VGND}
C {lab_pin.sym} 220 660 0 1 {name=lM3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 660 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=lM4g lab=X}
C {lab_pin.sym} 420 630 0 1 {name=lM4d lab=foot}
C {lab_pin.sym} 420 690 0 1 {name=lM4s lab=VGND}
C {lab_pin.sym} 420 660 0 1 {name=lM4b lab=VNB}
