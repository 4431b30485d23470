v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__inv_1: Y = !A} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -160 0 0 {name=p2 lab=VGND}
C {iopin.sym} 0 -130 0 0 {name=p3 lab=VNB}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=VPB}
C {iopin.sym} 0 -70 0 0 {name=p5 lab=VPWR}
C {opin.sym} 0 -40 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP0 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=A}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 20 0 0 {name=MN0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 20 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 -10 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 220 50 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 220 20 0 1 {name=l8 lab=VNB}
