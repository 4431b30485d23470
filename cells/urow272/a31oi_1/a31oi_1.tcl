# urow272__a31oi_1: Y = !((A1 & A2 & A3) | B1)
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A1 A2 A3 B1 VGND VNB VPB VPWR Y
sg_cell urow272__a31oi_1 {A1 A2 A3 B1 VGND VNB VPB VPWR Y} {{gate Y {p {s A1 A2 A3} B1} 1 0.55 1.0}}
