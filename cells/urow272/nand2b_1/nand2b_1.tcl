# urow272__nand2b_1: Y = !(!A_N & B)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A_N B VGND VNB VPB VPWR Y
sg_cell urow272__nand2b_1 {A_N B VGND VNB VPB VPWR Y} {{inv ai A_N 1 0.65 1.0} {gate Y {s B ai} 1 0.65 1.0}}
