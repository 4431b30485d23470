# urow272__nor2_2: Y = !(A | B)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B VGND VNB VPB VPWR Y
sg_cell urow272__nor2_2 {A B VGND VNB VPB VPWR Y} {{gate Y {p A B} 2 0.42 1.0}}
