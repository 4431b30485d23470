v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__dlrtp_1: reset D latch, Q follows D while GATE=1} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=D}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=GATE}
C {ipin.sym} 0 -255 0 0 {name=p2r lab=RESET_B}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VGND}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VNB}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VPB}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VPWR}
C {opin.sym} 0 -120 0 0 {name=p7 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP1a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMP1ag lab=D}
C {lab_pin.sym} 220 -90 0 1 {name=lMP1ad lab=p1}
C {lab_pin.sym} 220 -150 0 1 {name=lMP1as lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMP1ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MN1a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=lMN1ag lab=D}
C {lab_pin.sym} 220 10 0 1 {name=lMN1ad lab=n1}
C {lab_pin.sym} 220 70 0 1 {name=lMN1as lab=VGND}
C {lab_pin.sym} 220 40 0 1 {name=lMN1ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP1b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMP1bg lab=GB}
C {lab_pin.sym} 420 -90 0 1 {name=lMP1bd lab=X}
C {lab_pin.sym} 420 -150 0 1 {name=lMP1bs lab=p1}
C {lab_pin.sym} 420 -120 0 1 {name=lMP1bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=MN1b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=lMN1bg lab=GATE}
C {lab_pin.sym} 420 10 0 1 {name=lMN1bd lab=X}
C {lab_pin.sym} 420 70 0 1 {name=lMN1bs lab=n1}
C {lab_pin.sym} 420 40 0 1 {name=lMN1bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP0 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMP0g lab=GATE}
C {lab_pin.sym} 620 -90 0 1 {name=lMP0d lab=GB}
C {lab_pin.sym} 620 -150 0 1 {name=lMP0s lab=VPWR}
C {lab_pin.sym} 620 -120 0 1 {name=lMP0b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 40 0 0 {name=MN0 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=lMN0g lab=GATE}
C {lab_pin.sym} 620 10 0 1 {name=lMN0d lab=GB}
C {lab_pin.sym} 620 70 0 1 {name=lMN0s lab=VGND}
C {lab_pin.sym} 620 40 0 1 {name=lMN0b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP2a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMP2ag lab=GATE}
C {lab_pin.sym} 820 -90 0 1 {name=lMP2ad lab=X}
C {lab_pin.sym} 820 -150 0 1 {name=lMP2as lab=p2}
C {lab_pin.sym} 820 -120 0 1 {name=lMP2ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=MN2a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=lMN2ag lab=GB}
C {lab_pin.sym} 820 10 0 1 {name=lMN2ad lab=X}
C {lab_pin.sym} 820 70 0 1 {name=lMN2as lab=n2}
C {lab_pin.sym} 820 40 0 1 {name=lMN2ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP2b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMP2bg lab=Q}
C {lab_pin.sym} 1020 -90 0 1 {name=lMP2bd lab=p2}
C {lab_pin.sym} 1020 -150 0 1 {name=lMP2bs lab=VPWR}
C {lab_pin.sym} 1020 -120 0 1 {name=lMP2bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 40 0 0 {name=MN2b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=lMN2bg lab=Q}
C {lab_pin.sym} 1020 10 0 1 {name=lMN2bd lab=n2}
C {lab_pin.sym} 1020 70 0 1 {name=lMN2bs lab=VGND}
C {lab_pin.sym} 1020 40 0 1 {name=lMN2bb lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 40 0 0 {name=MN3a L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5980 40 0 0 {name=lMN3ag lab=X}
C {lab_pin.sym} 6020 10 0 1 {name=lMN3ad lab=Q}
C {lab_pin.sym} 6020 70 0 1 {name=lMN3as lab=VGND}
C {lab_pin.sym} 6020 40 0 1 {name=lMN3ab lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6200 40 0 0 {name=MN3b L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6180 40 0 0 {name=lMN3bg lab=RST}
C {lab_pin.sym} 6220 10 0 1 {name=lMN3bd lab=Q}
C {lab_pin.sym} 6220 70 0 1 {name=lMN3bs lab=VGND}
C {lab_pin.sym} 6220 40 0 1 {name=lMN3bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -120 0 0 {name=MP3a L=0.15 W=1.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 -120 0 0 {name=lMP3ag lab=X}
C {lab_pin.sym} 6420 -150 0 1 {name=lMP3ad lab=Q}
C {lab_pin.sym} 6420 -90 0 1 {name=lMP3as lab=p3}
C {lab_pin.sym} 6420 -120 0 1 {name=lMP3ab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -120 0 0 {name=MP3b L=0.15 W=1.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6580 -120 0 0 {name=lMP3bg lab=RST}
C {lab_pin.sym} 6620 -150 0 1 {name=lMP3bd lab=p3}
C {lab_pin.sym} 6620 -90 0 1 {name=lMP3bs lab=VPWR}
C {lab_pin.sym} 6620 -120 0 1 {name=lMP3bb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -120 0 0 {name=MP7 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6780 -120 0 0 {name=lMP7g lab=RESET_B}
C {lab_pin.sym} 6820 -150 0 1 {name=lMP7d lab=RST}
C {lab_pin.sym} 6820 -90 0 1 {name=lMP7s lab=VPWR}
C {lab_pin.sym} 6820 -120 0 1 {name=lMP7b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 40 0 0 {name=MN7 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6980 40 0 0 {name=lMN7g lab=RESET_B}
C {lab_pin.sym} 7020 10 0 1 {name=lMN7d lab=RST}
C {lab_pin.sym} 7020 70 0 1 {name=lMN7s lab=VGND}
C {lab_pin.sym} 7020 40 0 1 {name=lMN7b lab=VNB}
