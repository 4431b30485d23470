* Hand-written stand-in for a tie cell: diode-held gate nodes drive a wide pull-up (HI) and
* pull-down (LO), sized to hold 0.95*VDD / 0.05*VDD into 10 kOhm at ss 1.60 V 100 C.
.subckt urow272__conb_1 VGND VNB VPB VPWR HI LO
X0 a_n1# a_n1# VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X1 HI a_n1# VPWR VPB sky130_fd_pr__pfet_01v8 ad=3.0 pd=24.5 as=3.0 ps=24.5 w=12 l=0.15
X2 a_n2# a_n2# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15
X3 LO a_n2# VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=8.5 as=1.0 ps=8.5 w=4 l=0.15
C0 HI VGND 0.6f
C1 LO VGND 0.4f
.ends
