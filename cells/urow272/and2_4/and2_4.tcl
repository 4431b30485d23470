# urow272__and2_4: X = A & B
# static CMOS, cells/common/gates.tcl
# Written by cells/gen_gates.py from cells/gates.json.
# Ports (schematic order): A B VGND VNB VPB VPWR X
sg_cell urow272__and2_4 {A B VGND VNB VPB VPWR X} {{gate nx {s A B} 2 0.65 1.0} {inv X nx 3 0.65 1.0}}
