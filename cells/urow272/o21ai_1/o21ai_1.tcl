# urow272__o21ai_1: Y = !((A1 | A2) & B1)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A1 A2 B1 VGND VNB VPB VPWR Y
sg_cell urow272__o21ai_1 {A1 A2 B1 VGND VNB VPB VPWR Y} {{gate Y {s B1 {p A1 A2}} 1 0.65 1.0}}
