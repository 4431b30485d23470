# urow272__nor2b_1: Y = !(A | !B_N)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B_N VGND VNB VPB VPWR Y
sg_cell urow272__nor2b_1 {A B_N VGND VNB VPB VPWR Y} {{inv bi B_N 1 0.65 1.0} {gate Y {p bi A} 1 0.42 1.0}}
