* urow272__awk_inv2m: schematic netlist (hand-written, the form xschem writes)
.subckt urow272__awk_inv2m A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
.ends
