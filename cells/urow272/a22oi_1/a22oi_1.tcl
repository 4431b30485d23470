# urow272__a22oi_1: Y = !((A1 & A2) | (B1 & B2))
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A1 A2 B1 B2 VGND VNB VPB VPWR Y
sg_cell urow272__a22oi_1 {A1 A2 B1 B2 VGND VNB VPB VPWR Y} {{gate Y {p {s A1 A2} {s B1 B2}} 1 0.55 1.0}}
