v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__sdlclkp_1: scan clock gate, GCLK = CLK & ((GATE | SCE) latched while CLK=0)} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=GATE}
C {ipin.sym} 0 -255 0 0 {name=p2s lab=SCE}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VGND}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VNB}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VPB}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VPWR}
C {opin.sym} 0 -120 0 0 {name=p7 lab=GCLK}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP0 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMP0g lab=CLK}
C {lab_pin.sym} 220 -90 0 1 {name=lMP0d lab=CKB}
C {lab_pin.sym} 220 -150 0 1 {name=lMP0s lab=VPWR}
C {lab_pin.sym} 220 -120 0 1 {name=lMP0b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=MN0 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=lMN0g lab=CLK}
C {lab_pin.sym} 420 10 0 1 {name=lMN0d lab=CKB}
C {lab_pin.sym} 420 70 0 1 {name=lMN0s lab=VGND}
C {lab_pin.sym} 420 40 0 1 {name=lMN0b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 40 0 0 {name=MN2a L=0.15 W=0.565 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=lMN2ag lab=CKB}
C {lab_pin.sym} 620 10 0 1 {name=lMN2ad lab=X}
C {lab_pin.sym} 620 70 0 1 {name=lMN2as lab=n2}
C {lab_pin.sym} 620 40 0 1 {name=lMN2ab lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=MN2g L=0.15 W=0.565 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=lMN2gg lab=GATE}
C {lab_pin.sym} 820 10 0 1 {name=lMN2gd lab=n2}
C {lab_pin.sym} 820 70 0 1 {name=lMN2gs lab=VGND}
C {lab_pin.sym} 820 40 0 1 {name=lMN2gb lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 40 0 0 {name=MN2s L=0.15 W=0.565 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=lMN2sg lab=SCE}
C {lab_pin.sym} 1020 10 0 1 {name=lMN2sd lab=n2}
C {lab_pin.sym} 1020 70 0 1 {name=lMN2ss lab=VGND}
C {lab_pin.sym} 1020 40 0 1 {name=lMN2sb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 12000 -120 0 0 {name=MP2ka L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11980 -120 0 0 {name=lMP2kag lab=CLK}
C {lab_pin.sym} 12020 -90 0 1 {name=lMP2kad lab=X}
C {lab_pin.sym} 12020 -150 0 1 {name=lMP2kas lab=pa1}
C {lab_pin.sym} 12020 -120 0 1 {name=lMP2kab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 12200 -120 0 0 {name=MP2sa L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12180 -120 0 0 {name=lMP2sag lab=SCE}
C {lab_pin.sym} 12220 -90 0 1 {name=lMP2sad lab=pa1}
C {lab_pin.sym} 12220 -150 0 1 {name=lMP2sas lab=pa2}
C {lab_pin.sym} 12220 -120 0 1 {name=lMP2sab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 12400 -120 0 0 {name=MP2ga L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12380 -120 0 0 {name=lMP2gag lab=GATE}
C {lab_pin.sym} 12420 -90 0 1 {name=lMP2gad lab=pa2}
C {lab_pin.sym} 12420 -150 0 1 {name=lMP2gas lab=VPWR}
C {lab_pin.sym} 12420 -120 0 1 {name=lMP2gab lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 12600 -120 0 0 {name=MP2kb L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12580 -120 0 0 {name=lMP2kbg lab=CLK}
C {lab_pin.sym} 12620 -90 0 1 {name=lMP2kbd lab=X}
C {lab_pin.sym} 12620 -150 0 1 {name=lMP2kbs lab=pb1}
C {lab_pin.sym} 12620 -120 0 1 {name=lMP2kbb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -120 0 0 {name=MP2gb L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12780 -120 0 0 {name=lMP2gbg lab=GATE}
C {lab_pin.sym} 12820 -90 0 1 {name=lMP2gbd lab=pb1}
C {lab_pin.sym} 12820 -150 0 1 {name=lMP2gbs lab=pb2}
C {lab_pin.sym} 12820 -120 0 1 {name=lMP2gbb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 13000 -120 0 0 {name=MP2sb L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12980 -120 0 0 {name=lMP2sbg lab=SCE}
C {lab_pin.sym} 13020 -90 0 1 {name=lMP2sbd lab=pb2}
C {lab_pin.sym} 13020 -150 0 1 {name=lMP2sbs lab=VPWR}
C {lab_pin.sym} 13020 -120 0 1 {name=lMP2sbb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -120 0 0 {name=MP1a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -120 0 0 {name=lMP1ag lab=M}
C {lab_pin.sym} 1420 -90 0 1 {name=lMP1ad lab=p1}
C {lab_pin.sym} 1420 -150 0 1 {name=lMP1as lab=VPWR}
C {lab_pin.sym} 1420 -120 0 1 {name=lMP1ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 40 0 0 {name=MN1a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 40 0 0 {name=lMN1ag lab=M}
C {lab_pin.sym} 1620 10 0 1 {name=lMN1ad lab=n1}
C {lab_pin.sym} 1620 70 0 1 {name=lMN1as lab=VGND}
C {lab_pin.sym} 1620 40 0 1 {name=lMN1ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -120 0 0 {name=MP1b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -120 0 0 {name=lMP1bg lab=CKB}
C {lab_pin.sym} 1820 -90 0 1 {name=lMP1bd lab=X}
C {lab_pin.sym} 1820 -150 0 1 {name=lMP1bs lab=p1}
C {lab_pin.sym} 1820 -120 0 1 {name=lMP1bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 40 0 0 {name=MN1b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 40 0 0 {name=lMN1bg lab=CLK}
C {lab_pin.sym} 2020 10 0 1 {name=lMN1bd lab=X}
C {lab_pin.sym} 2020 70 0 1 {name=lMN1bs lab=n1}
C {lab_pin.sym} 2020 40 0 1 {name=lMN1bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -120 0 0 {name=MP3 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -120 0 0 {name=lMP3g lab=X}
C {lab_pin.sym} 2220 -90 0 1 {name=lMP3d lab=M}
C {lab_pin.sym} 2220 -150 0 1 {name=lMP3s lab=VPWR}
C {lab_pin.sym} 2220 -120 0 1 {name=lMP3b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 40 0 0 {name=MN3 L=0.15 W=0.565 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 40 0 0 {name=lMN3g lab=X}
C {lab_pin.sym} 2420 10 0 1 {name=lMN3d lab=M}
C {lab_pin.sym} 2420 70 0 1 {name=lMN3s lab=VGND}
C {lab_pin.sym} 2420 40 0 1 {name=lMN3b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 40 0 0 {name=MN4a0a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 40 0 0 {name=lMN4a0ag lab=M}
C {lab_pin.sym} 2620 10 0 1 {name=lMN4a0ad lab=nn00}
C {lab_pin.sym} 2620 70 0 1 {name=lMN4a0as lab=VGND}
C {lab_pin.sym} 2620 40 0 1 {name=lMN4a0ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -120 0 0 {name=MP4a0a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -120 0 0 {name=lMP4a0ag lab=M}
C {lab_pin.sym} 2820 -90 0 1 {name=lMP4a0ad lab=NB}
C {lab_pin.sym} 2820 -150 0 1 {name=lMP4a0as lab=VPWR}
C {lab_pin.sym} 2820 -120 0 1 {name=lMP4a0ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 40 0 0 {name=MN4b0a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 40 0 0 {name=lMN4b0ag lab=CLK}
C {lab_pin.sym} 3020 10 0 1 {name=lMN4b0ad lab=NB}
C {lab_pin.sym} 3020 70 0 1 {name=lMN4b0as lab=nn00}
C {lab_pin.sym} 3020 40 0 1 {name=lMN4b0ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -120 0 0 {name=MP4b0a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -120 0 0 {name=lMP4b0ag lab=CLK}
C {lab_pin.sym} 3220 -90 0 1 {name=lMP4b0ad lab=NB}
C {lab_pin.sym} 3220 -150 0 1 {name=lMP4b0as lab=VPWR}
C {lab_pin.sym} 3220 -120 0 1 {name=lMP4b0ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 40 0 0 {name=MN4a0b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 40 0 0 {name=lMN4a0bg lab=M}
C {lab_pin.sym} 3420 10 0 1 {name=lMN4a0bd lab=nn01}
C {lab_pin.sym} 3420 70 0 1 {name=lMN4a0bs lab=VGND}
C {lab_pin.sym} 3420 40 0 1 {name=lMN4a0bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -120 0 0 {name=MP4a0b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -120 0 0 {name=lMP4a0bg lab=M}
C {lab_pin.sym} 3620 -90 0 1 {name=lMP4a0bd lab=NB}
C {lab_pin.sym} 3620 -150 0 1 {name=lMP4a0bs lab=VPWR}
C {lab_pin.sym} 3620 -120 0 1 {name=lMP4a0bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 40 0 0 {name=MN4b0b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3780 40 0 0 {name=lMN4b0bg lab=CLK}
C {lab_pin.sym} 3820 10 0 1 {name=lMN4b0bd lab=NB}
C {lab_pin.sym} 3820 70 0 1 {name=lMN4b0bs lab=nn01}
C {lab_pin.sym} 3820 40 0 1 {name=lMN4b0bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -120 0 0 {name=MP4b0b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -120 0 0 {name=lMP4b0bg lab=CLK}
C {lab_pin.sym} 4020 -90 0 1 {name=lMP4b0bd lab=NB}
C {lab_pin.sym} 4020 -150 0 1 {name=lMP4b0bs lab=VPWR}
C {lab_pin.sym} 4020 -120 0 1 {name=lMP4b0bb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -120 0 0 {name=MP5f0 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -120 0 0 {name=lMP5f0g lab=NB}
C {lab_pin.sym} 4220 -90 0 1 {name=lMP5f0d lab=GCLK}
C {lab_pin.sym} 4220 -150 0 1 {name=lMP5f0s lab=VPWR}
C {lab_pin.sym} 4220 -120 0 1 {name=lMP5f0b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 40 0 0 {name=MN5f0 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 40 0 0 {name=lMN5f0g lab=NB}
C {lab_pin.sym} 4420 10 0 1 {name=lMN5f0d lab=GCLK}
C {lab_pin.sym} 4420 70 0 1 {name=lMN5f0s lab=VGND}
C {lab_pin.sym} 4420 40 0 1 {name=lMN5f0b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -120 0 0 {name=MP5f1 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -120 0 0 {name=lMP5f1g lab=NB}
C {lab_pin.sym} 4620 -90 0 1 {name=lMP5f1d lab=GCLK}
C {lab_pin.sym} 4620 -150 0 1 {name=lMP5f1s lab=VPWR}
C {lab_pin.sym} 4620 -120 0 1 {name=lMP5f1b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 40 0 0 {name=MN5f1 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 40 0 0 {name=lMN5f1g lab=NB}
C {lab_pin.sym} 4820 10 0 1 {name=lMN5f1d lab=GCLK}
C {lab_pin.sym} 4820 70 0 1 {name=lMN5f1s lab=VGND}
C {lab_pin.sym} 4820 40 0 1 {name=lMN5f1b lab=VNB}
