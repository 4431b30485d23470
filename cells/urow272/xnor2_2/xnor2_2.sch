v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__xnor2_2: Y = !(A ^ B), drive 2 (core Z = XOR: S = A, D0 = !B, D1 = B; output inverter 2 fingers)} 0 -560 0 0 0.4 0.4 {}
T {MN0 0.42, MN1 0.42, MN2 0.42, MN3 0.42, MP0 0.755, MP1 0.755, MP2 0.755, MP3 0.755, MNI 0.84, MPI 1.51, MNB 0.42, MPB 0.755, MNO 1.3, MPO 1.1 (um, L = 0.15)} 0 -500 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -370 0 0 {name=p2 lab=B}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=VGND}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=VNB}
C {iopin.sym} 0 -280 0 0 {name=p5 lab=VPB}
C {iopin.sym} 0 -250 0 0 {name=p6 lab=VPWR}
C {opin.sym} 0 -220 0 0 {name=p7 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMN0g lab=AB}
C {lab_pin.sym} 220 -150 0 1 {name=lMN0d lab=n0}
C {lab_pin.sym} 220 -90 0 1 {name=lMN0s lab=VGND}
C {lab_pin.sym} 220 -120 0 1 {name=lMN0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMN1g lab=BB}
C {lab_pin.sym} 420 -150 0 1 {name=lMN1d lab=Z}
C {lab_pin.sym} 420 -90 0 1 {name=lMN1s lab=n0}
C {lab_pin.sym} 420 -120 0 1 {name=lMN1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMN2g lab=B}
C {lab_pin.sym} 620 -150 0 1 {name=lMN2d lab=Z}
C {lab_pin.sym} 620 -90 0 1 {name=lMN2s lab=n1}
C {lab_pin.sym} 620 -120 0 1 {name=lMN2b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -120 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMN3g lab=A}
C {lab_pin.sym} 820 -150 0 1 {name=lMN3d lab=n1}
C {lab_pin.sym} 820 -90 0 1 {name=lMN3s lab=VGND}
C {lab_pin.sym} 820 -120 0 1 {name=lMN3b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP0 L=0.15 W=0.755 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMP0g lab=AB}
C {lab_pin.sym} 1020 -150 0 1 {name=lMP0d lab=pm}
C {lab_pin.sym} 1020 -90 0 1 {name=lMP0s lab=VPWR}
C {lab_pin.sym} 1020 -120 0 1 {name=lMP0b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=MP1 L=0.15 W=0.755 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=lMP1g lab=BB}
C {lab_pin.sym} 1220 -150 0 1 {name=lMP1d lab=VPWR}
C {lab_pin.sym} 1220 -90 0 1 {name=lMP1s lab=pm}
C {lab_pin.sym} 1220 -120 0 1 {name=lMP1b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MP2 L=0.15 W=0.755 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=lMP2g lab=B}
C {lab_pin.sym} 220 110 0 1 {name=lMP2d lab=pm}
C {lab_pin.sym} 220 170 0 1 {name=lMP2s lab=Z}
C {lab_pin.sym} 220 140 0 1 {name=lMP2b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MP3 L=0.15 W=0.755 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=lMP3g lab=A}
C {lab_pin.sym} 420 110 0 1 {name=lMP3d lab=Z}
C {lab_pin.sym} 420 170 0 1 {name=lMP3s lab=pm}
C {lab_pin.sym} 420 140 0 1 {name=lMP3b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 140 0 0 {name=MNI L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=lMNIg lab=A}
C {lab_pin.sym} 620 110 0 1 {name=lMNId lab=AB}
C {lab_pin.sym} 620 170 0 1 {name=lMNIs lab=VGND}
C {lab_pin.sym} 620 140 0 1 {name=lMNIb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MPI L=0.15 W=1.51 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=lMPIg lab=A}
C {lab_pin.sym} 820 110 0 1 {name=lMPId lab=AB}
C {lab_pin.sym} 820 170 0 1 {name=lMPIs lab=VPWR}
C {lab_pin.sym} 820 140 0 1 {name=lMPIb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=lMNBg lab=B}
C {lab_pin.sym} 1020 110 0 1 {name=lMNBd lab=BB}
C {lab_pin.sym} 1020 170 0 1 {name=lMNBs lab=VGND}
C {lab_pin.sym} 1020 140 0 1 {name=lMNBb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MPB L=0.15 W=0.755 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=lMPBg lab=B}
C {lab_pin.sym} 1220 110 0 1 {name=lMPBd lab=BB}
C {lab_pin.sym} 1220 170 0 1 {name=lMPBs lab=VPWR}
C {lab_pin.sym} 1220 140 0 1 {name=lMPBb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MNO L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=lMNOg lab=Z}
C {lab_pin.sym} 220 370 0 1 {name=lMNOd lab=Y}
C {lab_pin.sym} 220 430 0 1 {name=lMNOs lab=VGND}
C {lab_pin.sym} 220 400 0 1 {name=lMNOb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPO L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=lMPOg lab=Z}
C {lab_pin.sym} 420 370 0 1 {name=lMPOd lab=Y}
C {lab_pin.sym} 420 430 0 1 {name=lMPOs lab=VPWR}
C {lab_pin.sym} 420 400 0 1 {name=lMPOb lab=VPB}
