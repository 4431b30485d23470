v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__dfrtp_1: D flip-flop, rising edge, active-low asynchronous reset, Q (char/flop/gen.py)} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=D}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=RESET_B}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VGND}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VNB}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VPB}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VPWR}
C {opin.sym} 0 -90 0 0 {name=p8 lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=MNt1 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMNt1g lab=CKB}
C {lab_pin.sym} 220 -150 0 1 {name=lMNt1d lab=X}
C {lab_pin.sym} 220 -90 0 1 {name=lMNt1s lab=D}
C {lab_pin.sym} 220 -120 0 1 {name=lMNt1b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPt1 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMPt1g lab=CLK}
C {lab_pin.sym} 420 -150 0 1 {name=lMPt1d lab=X}
C {lab_pin.sym} 420 -90 0 1 {name=lMPt1s lab=D}
C {lab_pin.sym} 420 -120 0 1 {name=lMPt1b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MNck L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMNckg lab=CLK}
C {lab_pin.sym} 620 -150 0 1 {name=lMNckd lab=CKB}
C {lab_pin.sym} 620 -90 0 1 {name=lMNcks lab=VGND}
C {lab_pin.sym} 620 -120 0 1 {name=lMNckb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MPck L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMPckg lab=CLK}
C {lab_pin.sym} 820 -150 0 1 {name=lMPckd lab=CKB}
C {lab_pin.sym} 820 -90 0 1 {name=lMPcks lab=VPWR}
C {lab_pin.sym} 820 -120 0 1 {name=lMPckb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=MNc2a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMNc2ag lab=CLK}
C {lab_pin.sym} 1020 -150 0 1 {name=lMNc2ad lab=X}
C {lab_pin.sym} 1020 -90 0 1 {name=lMNc2as lab=nc2}
C {lab_pin.sym} 1020 -120 0 1 {name=lMNc2ab lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -120 0 0 {name=MNc2b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=lMNc2bg lab=M}
C {lab_pin.sym} 1220 -150 0 1 {name=lMNc2bd lab=nc2}
C {lab_pin.sym} 1220 -90 0 1 {name=lMNc2bs lab=VGND}
C {lab_pin.sym} 1220 -120 0 1 {name=lMNc2bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -120 0 0 {name=MPc2a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -120 0 0 {name=lMPc2ag lab=CKB}
C {lab_pin.sym} 1420 -150 0 1 {name=lMPc2ad lab=X}
C {lab_pin.sym} 1420 -90 0 1 {name=lMPc2as lab=pc2}
C {lab_pin.sym} 1420 -120 0 1 {name=lMPc2ab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=MPc2b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=lMPc2bg lab=M}
C {lab_pin.sym} 1620 -150 0 1 {name=lMPc2bd lab=pc2}
C {lab_pin.sym} 1620 -90 0 1 {name=lMPc2bs lab=VPWR}
C {lab_pin.sym} 1620 -120 0 1 {name=lMPc2bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 140 0 0 {name=MNma L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=lMNmag lab=RESET_B}
C {lab_pin.sym} 220 110 0 1 {name=lMNmad lab=M}
C {lab_pin.sym} 220 170 0 1 {name=lMNmas lab=nm}
C {lab_pin.sym} 220 140 0 1 {name=lMNmab lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=MNmb L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMNmbg lab=X}
C {lab_pin.sym} 420 110 0 1 {name=lMNmbd lab=nm}
C {lab_pin.sym} 420 170 0 1 {name=lMNmbs lab=VGND}
C {lab_pin.sym} 420 140 0 1 {name=lMNmbb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MPma L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=lMPmag lab=X}
C {lab_pin.sym} 620 110 0 1 {name=lMPmad lab=M}
C {lab_pin.sym} 620 170 0 1 {name=lMPmas lab=VPWR}
C {lab_pin.sym} 620 140 0 1 {name=lMPmab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MPmb L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=lMPmbg lab=RESET_B}
C {lab_pin.sym} 820 110 0 1 {name=lMPmbd lab=M}
C {lab_pin.sym} 820 170 0 1 {name=lMPmbs lab=VPWR}
C {lab_pin.sym} 820 140 0 1 {name=lMPmbb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=MNt2 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=lMNt2g lab=CLK}
C {lab_pin.sym} 1020 110 0 1 {name=lMNt2d lab=Y}
C {lab_pin.sym} 1020 170 0 1 {name=lMNt2s lab=M}
C {lab_pin.sym} 1020 140 0 1 {name=lMNt2b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MPt2 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=lMPt2g lab=CKB2}
C {lab_pin.sym} 1220 110 0 1 {name=lMPt2d lab=Y}
C {lab_pin.sym} 1220 170 0 1 {name=lMPt2s lab=M}
C {lab_pin.sym} 1220 140 0 1 {name=lMPt2b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 140 0 0 {name=MNck2 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 140 0 0 {name=lMNck2g lab=CLK}
C {lab_pin.sym} 1420 110 0 1 {name=lMNck2d lab=CKB2}
C {lab_pin.sym} 1420 170 0 1 {name=lMNck2s lab=VGND}
C {lab_pin.sym} 1420 140 0 1 {name=lMNck2b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 140 0 0 {name=MPck2 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 140 0 0 {name=lMPck2g lab=CLK}
C {lab_pin.sym} 1620 110 0 1 {name=lMPck2d lab=CKB2}
C {lab_pin.sym} 1620 170 0 1 {name=lMPck2s lab=VPWR}
C {lab_pin.sym} 1620 140 0 1 {name=lMPck2b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MNc4a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=lMNc4ag lab=CKB2}
C {lab_pin.sym} 220 370 0 1 {name=lMNc4ad lab=Y}
C {lab_pin.sym} 220 430 0 1 {name=lMNc4as lab=nc4}
C {lab_pin.sym} 220 400 0 1 {name=lMNc4ab lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNc4b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=lMNc4bg lab=Q}
C {lab_pin.sym} 420 370 0 1 {name=lMNc4bd lab=nc4}
C {lab_pin.sym} 420 430 0 1 {name=lMNc4bs lab=nc4r}
C {lab_pin.sym} 420 400 0 1 {name=lMNc4bb lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MNc4c L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=lMNc4cg lab=RESET_B}
C {lab_pin.sym} 620 370 0 1 {name=lMNc4cd lab=nc4r}
C {lab_pin.sym} 620 430 0 1 {name=lMNc4cs lab=VGND}
C {lab_pin.sym} 620 400 0 1 {name=lMNc4cb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPc4a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=lMPc4ag lab=CLK}
C {lab_pin.sym} 820 370 0 1 {name=lMPc4ad lab=Y}
C {lab_pin.sym} 820 430 0 1 {name=lMPc4as lab=pc4}
C {lab_pin.sym} 820 400 0 1 {name=lMPc4ab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPc4b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=lMPc4bg lab=Q}
C {lab_pin.sym} 1020 370 0 1 {name=lMPc4bd lab=pc4}
C {lab_pin.sym} 1020 430 0 1 {name=lMPc4bs lab=VPWR}
C {lab_pin.sym} 1020 400 0 1 {name=lMPc4bb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPrb L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=lMPrbg lab=RESET_B}
C {lab_pin.sym} 1220 370 0 1 {name=lMPrbd lab=Y}
C {lab_pin.sym} 1220 430 0 1 {name=lMPrbs lab=VPWR}
C {lab_pin.sym} 1220 400 0 1 {name=lMPrbb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MNs L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=lMNsg lab=Y}
C {lab_pin.sym} 1420 370 0 1 {name=lMNsd lab=Q}
C {lab_pin.sym} 1420 430 0 1 {name=lMNss lab=VGND}
C {lab_pin.sym} 1420 400 0 1 {name=lMNsb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPs L=0.15 W=1.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=lMPsg lab=Y}
C {lab_pin.sym} 1620 370 0 1 {name=lMPsd lab=Q}
C {lab_pin.sym} 1620 430 0 1 {name=lMPss lab=VPWR}
C {lab_pin.sym} 1620 400 0 1 {name=lMPsb lab=VPB}
