v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__decap_4: the conb core with long gates as rail capacitance} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VGND}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VNB}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VPB}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MPD L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMPDg lab=n2}
C {lab_pin.sym} 220 -90 0 1 {name=lMPDd lab=n2}
C {lab_pin.sym} 220 -150 0 1 {name=lMPDs lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMPDb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MN0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=lMN0g lab=n2}
C {lab_pin.sym} 220 10 0 1 {name=lMN0d lab=lo}
C {lab_pin.sym} 220 70 0 1 {name=lMN0s lab=VGND}
C {lab_pin.sym} 220 40 0 1 {name=lMN0b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP0 L=0.45 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMP0g lab=lo}
C {lab_pin.sym} 420 -90 0 1 {name=lMP0d lab=hi}
C {lab_pin.sym} 420 -150 0 1 {name=lMP0s lab=VPWR}
C {lab_pin.sym} 420 -120 0 1 {name=lMP0b lab=VPB}
