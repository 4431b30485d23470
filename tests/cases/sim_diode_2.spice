* urow272__diode_2 as Magic extracts it (C netlist), copied from build/urow272/ext for the sim tests

.subckt urow272__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.56e+06 area=4.095e+11
C0 DIODE VGND 0.03647f
C1 DIODE VNB 0.14367f
C2 DIODE VPB 0.02774f
C3 VGND VNB 0.15481f
C4 VPB VGND 0.01384f
C5 VPB VNB 0.25038f
C6 VPWR DIODE 0.02007f
C7 VPWR VGND 0.02372f
C8 VPWR VNB 0.13035f
C9 VPWR VPB 0.04433f
.ends

