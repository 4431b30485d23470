# urow272__xnor2_1: Y = !(A ^ B), the mux2i core with S = A, D0 = B, D1 = !B
# and a B inverter (cx_xor_core in cells/common/complex.tcl): AOI22
# nfet_01v8_lvt 0.42 / pfet_01v8 0.755, two in series each way; input
# inverters 0.42/0.755.
# Pin labels on site centres (0.23 + 0.46 k): the retargeter puts them on
# urow333's tracks without moving them.
# Ports (schematic order): A B VGND VNB VPB VPWR Y
sc_begin urow272__xnor2_1 9
sc_implants
lt_init 0.42 0.755
set p [cx_xor_core 0.33 0]
sc_pin A 1 2.53 $lt(yh) input signal
sc_pin B 2 3.45 $lt(yl) input signal
sc_rails 3 4 5 6
sc_pin Y 7 1.61 $lt(yl) output signal
sc_end
