v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__dlclkp_4: clock gate, GCLK = CLK & (GATE latched while CLK=0)} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=GATE}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP2a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMP2ag lab=CLK}
C {lab_pin.sym} 620 -90 0 1 {name=lMP2ad lab=X}
C {lab_pin.sym} 620 -150 0 1 {name=lMP2as lab=p2}
C {lab_pin.sym} 620 -120 0 1 {name=lMP2ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=MN2a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=lMN2ag lab=CKB}
C {lab_pin.sym} 820 10 0 1 {name=lMN2ad lab=X}
C {lab_pin.sym} 820 70 0 1 {name=lMN2as lab=n2}
C {lab_pin.sym} 820 40 0 1 {name=lMN2ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP2b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMP2bg lab=GATE}
C {lab_pin.sym} 1020 -90 0 1 {name=lMP2bd lab=p2}
C {lab_pin.sym} 1020 -150 0 1 {name=lMP2bs lab=VPWR}
C {lab_pin.sym} 1020 -120 0 1 {name=lMP2bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 40 0 0 {name=MN2b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=lMN2bg lab=GATE}
C {lab_pin.sym} 1220 10 0 1 {name=lMN2bd lab=n2}
C {lab_pin.sym} 1220 70 0 1 {name=lMN2bs lab=VGND}
C {lab_pin.sym} 1220 40 0 1 {name=lMN2bb lab=VNB}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 40 0 0 {name=MN3 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 40 0 0 {name=lMN3g lab=X}
C {lab_pin.sym} 2420 10 0 1 {name=lMN3d lab=M}
C {lab_pin.sym} 2420 70 0 1 {name=lMN3s lab=VGND}
C {lab_pin.sym} 2420 40 0 1 {name=lMN3b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -120 0 0 {name=MP3b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -120 0 0 {name=lMP3bg lab=X}
C {lab_pin.sym} 2620 -90 0 1 {name=lMP3bd lab=M}
C {lab_pin.sym} 2620 -150 0 1 {name=lMP3bs lab=VPWR}
C {lab_pin.sym} 2620 -120 0 1 {name=lMP3bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 40 0 0 {name=MN3b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 40 0 0 {name=lMN3bg lab=X}
C {lab_pin.sym} 2820 10 0 1 {name=lMN3bd lab=M}
C {lab_pin.sym} 2820 70 0 1 {name=lMN3bs lab=VGND}
C {lab_pin.sym} 2820 40 0 1 {name=lMN3bb lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 40 0 0 {name=MN4a0a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4980 40 0 0 {name=lMN4a0ag lab=M}
C {lab_pin.sym} 5020 10 0 1 {name=lMN4a0ad lab=nn0a}
C {lab_pin.sym} 5020 70 0 1 {name=lMN4a0as lab=VGND}
C {lab_pin.sym} 5020 40 0 1 {name=lMN4a0ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -120 0 0 {name=MP4a0a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 -120 0 0 {name=lMP4a0ag lab=M}
C {lab_pin.sym} 5220 -150 0 1 {name=lMP4a0ad lab=NB}
C {lab_pin.sym} 5220 -90 0 1 {name=lMP4a0as lab=VPWR}
C {lab_pin.sym} 5220 -120 0 1 {name=lMP4a0ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 40 0 0 {name=MN4b0a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5380 40 0 0 {name=lMN4b0ag lab=CLK}
C {lab_pin.sym} 5420 10 0 1 {name=lMN4b0ad lab=NB}
C {lab_pin.sym} 5420 70 0 1 {name=lMN4b0as lab=nn0a}
C {lab_pin.sym} 5420 40 0 1 {name=lMN4b0ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -120 0 0 {name=MP4b0a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -120 0 0 {name=lMP4b0ag lab=CLK}
C {lab_pin.sym} 5620 -150 0 1 {name=lMP4b0ad lab=NB}
C {lab_pin.sym} 5620 -90 0 1 {name=lMP4b0as lab=VPWR}
C {lab_pin.sym} 5620 -120 0 1 {name=lMP4b0ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 40 0 0 {name=MN4a0b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5780 40 0 0 {name=lMN4a0bg lab=M}
C {lab_pin.sym} 5820 10 0 1 {name=lMN4a0bd lab=nn0b}
C {lab_pin.sym} 5820 70 0 1 {name=lMN4a0bs lab=VGND}
C {lab_pin.sym} 5820 40 0 1 {name=lMN4a0bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -120 0 0 {name=MP4a0b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -120 0 0 {name=lMP4a0bg lab=M}
C {lab_pin.sym} 6020 -150 0 1 {name=lMP4a0bd lab=NB}
C {lab_pin.sym} 6020 -90 0 1 {name=lMP4a0bs lab=VPWR}
C {lab_pin.sym} 6020 -120 0 1 {name=lMP4a0bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6200 40 0 0 {name=MN4b0b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6180 40 0 0 {name=lMN4b0bg lab=CLK}
C {lab_pin.sym} 6220 10 0 1 {name=lMN4b0bd lab=NB}
C {lab_pin.sym} 6220 70 0 1 {name=lMN4b0bs lab=nn0b}
C {lab_pin.sym} 6220 40 0 1 {name=lMN4b0bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -120 0 0 {name=MP4b0b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 -120 0 0 {name=lMP4b0bg lab=CLK}
C {lab_pin.sym} 6420 -150 0 1 {name=lMP4b0bd lab=NB}
C {lab_pin.sym} 6420 -90 0 1 {name=lMP4b0bs lab=VPWR}
C {lab_pin.sym} 6420 -120 0 1 {name=lMP4b0bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 40 0 0 {name=MN4a1a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6580 40 0 0 {name=lMN4a1ag lab=M}
C {lab_pin.sym} 6620 10 0 1 {name=lMN4a1ad lab=nn1a}
C {lab_pin.sym} 6620 70 0 1 {name=lMN4a1as lab=VGND}
C {lab_pin.sym} 6620 40 0 1 {name=lMN4a1ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -120 0 0 {name=MP4a1a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6780 -120 0 0 {name=lMP4a1ag lab=M}
C {lab_pin.sym} 6820 -150 0 1 {name=lMP4a1ad lab=NB}
C {lab_pin.sym} 6820 -90 0 1 {name=lMP4a1as lab=VPWR}
C {lab_pin.sym} 6820 -120 0 1 {name=lMP4a1ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 40 0 0 {name=MN4b1a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6980 40 0 0 {name=lMN4b1ag lab=CLK}
C {lab_pin.sym} 7020 10 0 1 {name=lMN4b1ad lab=NB}
C {lab_pin.sym} 7020 70 0 1 {name=lMN4b1as lab=nn1a}
C {lab_pin.sym} 7020 40 0 1 {name=lMN4b1ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -120 0 0 {name=MP4b1a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 -120 0 0 {name=lMP4b1ag lab=CLK}
C {lab_pin.sym} 7220 -150 0 1 {name=lMP4b1ad lab=NB}
C {lab_pin.sym} 7220 -90 0 1 {name=lMP4b1as lab=VPWR}
C {lab_pin.sym} 7220 -120 0 1 {name=lMP4b1ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7400 40 0 0 {name=MN4a1b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7380 40 0 0 {name=lMN4a1bg lab=M}
C {lab_pin.sym} 7420 10 0 1 {name=lMN4a1bd lab=nn1b}
C {lab_pin.sym} 7420 70 0 1 {name=lMN4a1bs lab=VGND}
C {lab_pin.sym} 7420 40 0 1 {name=lMN4a1bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 7600 -120 0 0 {name=MP4a1b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7580 -120 0 0 {name=lMP4a1bg lab=M}
C {lab_pin.sym} 7620 -150 0 1 {name=lMP4a1bd lab=NB}
C {lab_pin.sym} 7620 -90 0 1 {name=lMP4a1bs lab=VPWR}
C {lab_pin.sym} 7620 -120 0 1 {name=lMP4a1bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7800 40 0 0 {name=MN4b1b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7780 40 0 0 {name=lMN4b1bg lab=CLK}
C {lab_pin.sym} 7820 10 0 1 {name=lMN4b1bd lab=NB}
C {lab_pin.sym} 7820 70 0 1 {name=lMN4b1bs lab=nn1b}
C {lab_pin.sym} 7820 40 0 1 {name=lMN4b1bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -120 0 0 {name=MP4b1b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7980 -120 0 0 {name=lMP4b1bg lab=CLK}
C {lab_pin.sym} 8020 -150 0 1 {name=lMP4b1bd lab=NB}
C {lab_pin.sym} 8020 -90 0 1 {name=lMP4b1bs lab=VPWR}
C {lab_pin.sym} 8020 -120 0 1 {name=lMP4b1bb lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 8200 -120 0 0 {name=MP5f0 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 -120 0 0 {name=lMP5f0g lab=NB}
C {lab_pin.sym} 8220 -150 0 1 {name=lMP5f0d lab=GCLK}
C {lab_pin.sym} 8220 -90 0 1 {name=lMP5f0s lab=VPWR}
C {lab_pin.sym} 8220 -120 0 1 {name=lMP5f0b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8400 40 0 0 {name=MN5f0 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8380 40 0 0 {name=lMN5f0g lab=NB}
C {lab_pin.sym} 8420 10 0 1 {name=lMN5f0d lab=GCLK}
C {lab_pin.sym} 8420 70 0 1 {name=lMN5f0s lab=VGND}
C {lab_pin.sym} 8420 40 0 1 {name=lMN5f0b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 8600 -120 0 0 {name=MP5f1 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8580 -120 0 0 {name=lMP5f1g lab=NB}
C {lab_pin.sym} 8620 -150 0 1 {name=lMP5f1d lab=GCLK}
C {lab_pin.sym} 8620 -90 0 1 {name=lMP5f1s lab=VPWR}
C {lab_pin.sym} 8620 -120 0 1 {name=lMP5f1b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8800 40 0 0 {name=MN5f1 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8780 40 0 0 {name=lMN5f1g lab=NB}
C {lab_pin.sym} 8820 10 0 1 {name=lMN5f1d lab=GCLK}
C {lab_pin.sym} 8820 70 0 1 {name=lMN5f1s lab=VGND}
C {lab_pin.sym} 8820 40 0 1 {name=lMN5f1b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 9000 -120 0 0 {name=MP5f2 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8980 -120 0 0 {name=lMP5f2g lab=NB}
C {lab_pin.sym} 9020 -150 0 1 {name=lMP5f2d lab=GCLK}
C {lab_pin.sym} 9020 -90 0 1 {name=lMP5f2s lab=VPWR}
C {lab_pin.sym} 9020 -120 0 1 {name=lMP5f2b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9200 40 0 0 {name=MN5f2 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9180 40 0 0 {name=lMN5f2g lab=NB}
C {lab_pin.sym} 9220 10 0 1 {name=lMN5f2d lab=GCLK}
C {lab_pin.sym} 9220 70 0 1 {name=lMN5f2s lab=VGND}
C {lab_pin.sym} 9220 40 0 1 {name=lMN5f2b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 9400 -120 0 0 {name=MP5f3 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9380 -120 0 0 {name=lMP5f3g lab=NB}
C {lab_pin.sym} 9420 -150 0 1 {name=lMP5f3d lab=GCLK}
C {lab_pin.sym} 9420 -90 0 1 {name=lMP5f3s lab=VPWR}
C {lab_pin.sym} 9420 -120 0 1 {name=lMP5f3b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9600 40 0 0 {name=MN5f3 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9580 40 0 0 {name=lMN5f3g lab=NB}
C {lab_pin.sym} 9620 10 0 1 {name=lMN5f3d lab=GCLK}
C {lab_pin.sym} 9620 70 0 1 {name=lMN5f3s lab=VGND}
C {lab_pin.sym} 9620 40 0 1 {name=lMN5f3b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 9800 -120 0 0 {name=MP5f4 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9780 -120 0 0 {name=lMP5f4g lab=NB}
C {lab_pin.sym} 9820 -150 0 1 {name=lMP5f4d lab=GCLK}
C {lab_pin.sym} 9820 -90 0 1 {name=lMP5f4s lab=VPWR}
C {lab_pin.sym} 9820 -120 0 1 {name=lMP5f4b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10000 40 0 0 {name=MN5f4 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9980 40 0 0 {name=lMN5f4g lab=NB}
C {lab_pin.sym} 10020 10 0 1 {name=lMN5f4d lab=GCLK}
C {lab_pin.sym} 10020 70 0 1 {name=lMN5f4s lab=VGND}
C {lab_pin.sym} 10020 40 0 1 {name=lMN5f4b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 10200 -120 0 0 {name=MP5f5 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10180 -120 0 0 {name=lMP5f5g lab=NB}
C {lab_pin.sym} 10220 -150 0 1 {name=lMP5f5d lab=GCLK}
C {lab_pin.sym} 10220 -90 0 1 {name=lMP5f5s lab=VPWR}
C {lab_pin.sym} 10220 -120 0 1 {name=lMP5f5b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10400 40 0 0 {name=MN5f5 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10380 40 0 0 {name=lMN5f5g lab=NB}
C {lab_pin.sym} 10420 10 0 1 {name=lMN5f5d lab=GCLK}
C {lab_pin.sym} 10420 70 0 1 {name=lMN5f5s lab=VGND}
C {lab_pin.sym} 10420 40 0 1 {name=lMN5f5b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 10600 -120 0 0 {name=MP5f6 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10580 -120 0 0 {name=lMP5f6g lab=NB}
C {lab_pin.sym} 10620 -150 0 1 {name=lMP5f6d lab=GCLK}
C {lab_pin.sym} 10620 -90 0 1 {name=lMP5f6s lab=VPWR}
C {lab_pin.sym} 10620 -120 0 1 {name=lMP5f6b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10800 40 0 0 {name=MN5f6 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10780 40 0 0 {name=lMN5f6g lab=NB}
C {lab_pin.sym} 10820 10 0 1 {name=lMN5f6d lab=GCLK}
C {lab_pin.sym} 10820 70 0 1 {name=lMN5f6s lab=VGND}
C {lab_pin.sym} 10820 40 0 1 {name=lMN5f6b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 11000 -120 0 0 {name=MP5f7 L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10980 -120 0 0 {name=lMP5f7g lab=NB}
C {lab_pin.sym} 11020 -150 0 1 {name=lMP5f7d lab=GCLK}
C {lab_pin.sym} 11020 -90 0 1 {name=lMP5f7s lab=VPWR}
C {lab_pin.sym} 11020 -120 0 1 {name=lMP5f7b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11200 40 0 0 {name=MN5f7 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11180 40 0 0 {name=lMN5f7g lab=NB}
C {lab_pin.sym} 11220 10 0 1 {name=lMN5f7d lab=GCLK}
C {lab_pin.sym} 11220 70 0 1 {name=lMN5f7s lab=VGND}
C {lab_pin.sym} 11220 40 0 1 {name=lMN5f7b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11400 40 0 0 {name=MN4a2a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11380 40 0 0 {name=lMN4a2ag lab=M}
C {lab_pin.sym} 11420 10 0 1 {name=lMN4a2ad lab=nn2a}
C {lab_pin.sym} 11420 70 0 1 {name=lMN4a2as lab=VGND}
C {lab_pin.sym} 11420 40 0 1 {name=lMN4a2ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 11600 -120 0 0 {name=MP4a2a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11580 -120 0 0 {name=lMP4a2ag lab=M}
C {lab_pin.sym} 11620 -90 0 1 {name=lMP4a2ad lab=NB}
C {lab_pin.sym} 11620 -150 0 1 {name=lMP4a2as lab=VPWR}
C {lab_pin.sym} 11620 -120 0 1 {name=lMP4a2ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11800 40 0 0 {name=MN4b2a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 11780 40 0 0 {name=lMN4b2ag lab=CLK}
C {lab_pin.sym} 11820 10 0 1 {name=lMN4b2ad lab=NB}
C {lab_pin.sym} 11820 70 0 1 {name=lMN4b2as lab=nn2a}
C {lab_pin.sym} 11820 40 0 1 {name=lMN4b2ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 12000 -120 0 0 {name=MP4b2a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11980 -120 0 0 {name=lMP4b2ag lab=CLK}
C {lab_pin.sym} 12020 -90 0 1 {name=lMP4b2ad lab=NB}
C {lab_pin.sym} 12020 -150 0 1 {name=lMP4b2as lab=VPWR}
C {lab_pin.sym} 12020 -120 0 1 {name=lMP4b2ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 12200 40 0 0 {name=MN4a2b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 12180 40 0 0 {name=lMN4a2bg lab=M}
C {lab_pin.sym} 12220 10 0 1 {name=lMN4a2bd lab=nn2b}
C {lab_pin.sym} 12220 70 0 1 {name=lMN4a2bs lab=VGND}
C {lab_pin.sym} 12220 40 0 1 {name=lMN4a2bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 12400 -120 0 0 {name=MP4a2b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12380 -120 0 0 {name=lMP4a2bg lab=M}
C {lab_pin.sym} 12420 -90 0 1 {name=lMP4a2bd lab=NB}
C {lab_pin.sym} 12420 -150 0 1 {name=lMP4a2bs lab=VPWR}
C {lab_pin.sym} 12420 -120 0 1 {name=lMP4a2bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 12600 40 0 0 {name=MN4b2b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 12580 40 0 0 {name=lMN4b2bg lab=CLK}
C {lab_pin.sym} 12620 10 0 1 {name=lMN4b2bd lab=NB}
C {lab_pin.sym} 12620 70 0 1 {name=lMN4b2bs lab=nn2b}
C {lab_pin.sym} 12620 40 0 1 {name=lMN4b2bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -120 0 0 {name=MP4b2b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12780 -120 0 0 {name=lMP4b2bg lab=CLK}
C {lab_pin.sym} 12820 -90 0 1 {name=lMP4b2bd lab=NB}
C {lab_pin.sym} 12820 -150 0 1 {name=lMP4b2bs lab=VPWR}
C {lab_pin.sym} 12820 -120 0 1 {name=lMP4b2bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 13000 40 0 0 {name=MN4a3a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 12980 40 0 0 {name=lMN4a3ag lab=M}
C {lab_pin.sym} 13020 10 0 1 {name=lMN4a3ad lab=nn3a}
C {lab_pin.sym} 13020 70 0 1 {name=lMN4a3as lab=VGND}
C {lab_pin.sym} 13020 40 0 1 {name=lMN4a3ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 13200 -120 0 0 {name=MP4a3a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13180 -120 0 0 {name=lMP4a3ag lab=M}
C {lab_pin.sym} 13220 -90 0 1 {name=lMP4a3ad lab=NB}
C {lab_pin.sym} 13220 -150 0 1 {name=lMP4a3as lab=VPWR}
C {lab_pin.sym} 13220 -120 0 1 {name=lMP4a3ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 13400 40 0 0 {name=MN4b3a L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 13380 40 0 0 {name=lMN4b3ag lab=CLK}
C {lab_pin.sym} 13420 10 0 1 {name=lMN4b3ad lab=NB}
C {lab_pin.sym} 13420 70 0 1 {name=lMN4b3as lab=nn3a}
C {lab_pin.sym} 13420 40 0 1 {name=lMN4b3ab lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 13600 -120 0 0 {name=MP4b3a L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13580 -120 0 0 {name=lMP4b3ag lab=CLK}
C {lab_pin.sym} 13620 -90 0 1 {name=lMP4b3ad lab=NB}
C {lab_pin.sym} 13620 -150 0 1 {name=lMP4b3as lab=VPWR}
C {lab_pin.sym} 13620 -120 0 1 {name=lMP4b3ab lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 13800 40 0 0 {name=MN4a3b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 13780 40 0 0 {name=lMN4a3bg lab=M}
C {lab_pin.sym} 13820 10 0 1 {name=lMN4a3bd lab=nn3b}
C {lab_pin.sym} 13820 70 0 1 {name=lMN4a3bs lab=VGND}
C {lab_pin.sym} 13820 40 0 1 {name=lMN4a3bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 14000 -120 0 0 {name=MP4a3b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13980 -120 0 0 {name=lMP4a3bg lab=M}
C {lab_pin.sym} 14020 -90 0 1 {name=lMP4a3bd lab=NB}
C {lab_pin.sym} 14020 -150 0 1 {name=lMP4a3bs lab=VPWR}
C {lab_pin.sym} 14020 -120 0 1 {name=lMP4a3bb lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 14200 40 0 0 {name=MN4b3b L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 14180 40 0 0 {name=lMN4b3bg lab=CLK}
C {lab_pin.sym} 14220 10 0 1 {name=lMN4b3bd lab=NB}
C {lab_pin.sym} 14220 70 0 1 {name=lMN4b3bs lab=nn3b}
C {lab_pin.sym} 14220 40 0 1 {name=lMN4b3bb lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 14400 -120 0 0 {name=MP4b3b L=0.15 W=0.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14380 -120 0 0 {name=lMP4b3bg lab=CLK}
C {lab_pin.sym} 14420 -90 0 1 {name=lMP4b3bd lab=NB}
C {lab_pin.sym} 14420 -150 0 1 {name=lMP4b3bs lab=VPWR}
C {lab_pin.sym} 14420 -120 0 1 {name=lMP4b3bb lab=VPB}
