v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {urow272__fill_8: no devices} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VGND}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VNB}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VPB}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VPWR}
