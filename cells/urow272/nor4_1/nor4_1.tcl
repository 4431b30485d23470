# urow272__nor4_1: Y = !(A | B | C | D)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B C D VGND VNB VPB VPWR Y
sg_cell urow272__nor4_1 {A B C D VGND VNB VPB VPWR Y} {{gate Y {p A B C D} 1 0.42 1.0}}
