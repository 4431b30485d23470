* Hand-written stand-in for a tap as Magic writes it: VPB merged into VPWR, VNB into VGND,
* so only one name of each pair is on the .subckt line.
.subckt urow272__tap_1 VPB VNB
C0 VPB VNB 0.045f
C1 VNB VSUBS 0.029f
C2 VPB VSUBS 0.037f
.ends
