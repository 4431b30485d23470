# urow272__nor3_1: Y = !(A | B | C)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B C VGND VNB VPB VPWR Y
sg_cell urow272__nor3_1 {A B C VGND VNB VPB VPWR Y} {{gate Y {p A B C} 1 0.65 1.0}}
