v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__inv_8: Y = !A} 0 -460 0 0 0.4 0.4 {}
T {inverter, drive 8; 8 x 1 P / 0.65 N} 0 -400 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VGND}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VNB}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VPB}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VPWR}
C {opin.sym} 0 -150 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP0 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMP0g lab=A}
C {lab_pin.sym} 220 -150 0 1 {name=lMP0d lab=Y}
C {lab_pin.sym} 220 -90 0 1 {name=lMP0s lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMP0b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MN0 L=0.15 W=5.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=lMN0g lab=A}
C {lab_pin.sym} 220 10 0 1 {name=lMN0d lab=Y}
C {lab_pin.sym} 220 70 0 1 {name=lMN0s lab=VGND}
C {lab_pin.sym} 220 40 0 1 {name=lMN0b lab=VNB}
