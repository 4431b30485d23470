v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__dlygate4_1: X = A} 0 -460 0 0 0.4 0.4 {}
T {delay buffer for hold fixing: two long-gate (L 0.55) inverters between a minimum input and an output inverter; 1 x 0.42 P / 0.42 N, then 1 x 0.42 P / 0.42 N (L 0.55), then 1 x 0.42 P / 0.42 N (L 0.55), then 1 x 1 P / 0.65 N} 0 -400 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VGND}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VNB}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VPB}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VPWR}
C {opin.sym} 0 -150 0 0 {name=p6 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMP0g lab=A}
C {lab_pin.sym} 220 -150 0 1 {name=lMP0d lab=n1}
C {lab_pin.sym} 220 -90 0 1 {name=lMP0s lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMP0b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=lMN0g lab=A}
C {lab_pin.sym} 220 10 0 1 {name=lMN0d lab=n1}
C {lab_pin.sym} 220 70 0 1 {name=lMN0s lab=VGND}
C {lab_pin.sym} 220 40 0 1 {name=lMN0b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP1 L=0.55 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMP1g lab=n1}
C {lab_pin.sym} 420 -150 0 1 {name=lMP1d lab=n2}
C {lab_pin.sym} 420 -90 0 1 {name=lMP1s lab=VPWR}
C {lab_pin.sym} 420 -120 0 1 {name=lMP1b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=MN1 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=lMN1g lab=n1}
C {lab_pin.sym} 420 10 0 1 {name=lMN1d lab=n2}
C {lab_pin.sym} 420 70 0 1 {name=lMN1s lab=VGND}
C {lab_pin.sym} 420 40 0 1 {name=lMN1b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP2 L=0.55 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMP2g lab=n2}
C {lab_pin.sym} 620 -150 0 1 {name=lMP2d lab=n3}
C {lab_pin.sym} 620 -90 0 1 {name=lMP2s lab=VPWR}
C {lab_pin.sym} 620 -120 0 1 {name=lMP2b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 40 0 0 {name=MN2 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=lMN2g lab=n2}
C {lab_pin.sym} 620 10 0 1 {name=lMN2d lab=n3}
C {lab_pin.sym} 620 70 0 1 {name=lMN2s lab=VGND}
C {lab_pin.sym} 620 40 0 1 {name=lMN2b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMP3g lab=n3}
C {lab_pin.sym} 820 -150 0 1 {name=lMP3d lab=X}
C {lab_pin.sym} 820 -90 0 1 {name=lMP3s lab=VPWR}
C {lab_pin.sym} 820 -120 0 1 {name=lMP3b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=MN3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=lMN3g lab=n3}
C {lab_pin.sym} 820 10 0 1 {name=lMN3d lab=X}
C {lab_pin.sym} 820 70 0 1 {name=lMN3s lab=VGND}
C {lab_pin.sym} 820 40 0 1 {name=lMN3b lab=VNB}
