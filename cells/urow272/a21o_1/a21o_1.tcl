# urow272__a21o_1: X = (A1 & A2) | B1
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A1 A2 B1 VGND VNB VPB VPWR X
sg_cell urow272__a21o_1 {A1 A2 B1 VGND VNB VPB VPWR X} {{gate nx {p {s A1 A2} B1} 1 0.55 1.0} {inv X nx 1 0.65 1.0}}
