* Hand-written stand-in for a decap: gates on the opposite rail, long channels.
.subckt urow272__decap_4 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.25 pd=2.3 as=0.25 ps=2.3 w=0.87 l=1.05
X1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.16 pd=1.9 as=0.16 ps=1.9 w=0.55 l=1.05
C0 VPWR VGND 0.8f
C1 VPB VSUBS 0.9f
.ends
