* Hand-written stand-in for a Magic C-extracted 2-input NAND (series nfets via a_112_47#).
.subckt urow272__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A a_112_47# VNB sky130_fd_pr__nfet_01v8_lvt ad=0.169 pd=1.82 as=0.091 ps=0.93 w=0.65 l=0.15
X1 a_112_47# B VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.091 pd=0.93 as=0.169 ps=1.82 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VGND 0.41f
C1 A Y 0.09f
C2 B Y 0.08f
.ends
