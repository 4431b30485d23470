# urow272__or4_1: X = A | B | C | D
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B C D VGND VNB VPB VPWR X
sg_cell urow272__or4_1 {A B C D VGND VNB VPB VPWR X} {{gate nx {p A B C D} 1 0.42 1.0} {inv X nx 1 0.65 1.0}}
