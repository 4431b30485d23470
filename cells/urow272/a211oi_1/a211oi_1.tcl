# urow272__a211oi_1: Y = !((A1 & A2) | B1 | C1)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A1 A2 B1 C1 VGND VNB VPB VPWR Y
sg_cell urow272__a211oi_1 {A1 A2 B1 C1 VGND VNB VPB VPWR Y} {{gate Y {p {s A1 A2} B1 C1} 1 0.65 1.0}}
