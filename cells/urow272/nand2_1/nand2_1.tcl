# urow272__nand2_1: Y = !(A & B)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B VGND VNB VPB VPWR Y
sg_cell urow272__nand2_1 {A B VGND VNB VPB VPWR Y} {{gate Y {s A B} 1 0.55 1.0}}
