v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__a21oi_1: Y = !((A1 & A2) | B1)} 0 -400 0 0 0.4 0.4 {}
T {written by cells/gen_gates.py from cells/gates.json} 0 -360 0 0 0.25 0.25 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=A2}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=B1}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VGND}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VNB}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VPB}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VPWR}
C {opin.sym} 0 -90 0 0 {name=p8 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=MN0_0 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMN0_0g lab=A1}
C {lab_pin.sym} 220 -150 0 1 {name=lMN0_0d lab=Y}
C {lab_pin.sym} 220 -90 0 1 {name=lMN0_0s lab=m1}
C {lab_pin.sym} 220 -120 0 1 {name=lMN0_0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MN0_1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMN0_1g lab=A2}
C {lab_pin.sym} 420 -150 0 1 {name=lMN0_1d lab=m1}
C {lab_pin.sym} 420 -90 0 1 {name=lMN0_1s lab=VGND}
C {lab_pin.sym} 420 -120 0 1 {name=lMN0_1b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MN0_2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMN0_2g lab=B1}
C {lab_pin.sym} 620 -150 0 1 {name=lMN0_2d lab=Y}
C {lab_pin.sym} 620 -90 0 1 {name=lMN0_2s lab=VGND}
C {lab_pin.sym} 620 -120 0 1 {name=lMN0_2b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP0_0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMP0_0g lab=B1}
C {lab_pin.sym} 820 -150 0 1 {name=lMP0_0d lab=Y}
C {lab_pin.sym} 820 -90 0 1 {name=lMP0_0s lab=n1}
C {lab_pin.sym} 820 -120 0 1 {name=lMP0_0b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP0_1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMP0_1g lab=A1}
C {lab_pin.sym} 1020 -150 0 1 {name=lMP0_1d lab=n1}
C {lab_pin.sym} 1020 -90 0 1 {name=lMP0_1s lab=VPWR}
C {lab_pin.sym} 1020 -120 0 1 {name=lMP0_1b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=MP0_2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=lMP0_2g lab=A2}
C {lab_pin.sym} 1220 -150 0 1 {name=lMP0_2d lab=n1}
C {lab_pin.sym} 1220 -90 0 1 {name=lMP0_2s lab=VPWR}
C {lab_pin.sym} 1220 -120 0 1 {name=lMP0_2b lab=VPB}
