# urow272__xnor2_2: Y = !(A ^ B), drive 2: the mux2i core with S = A, D0 = !B,
# D1 = B (Z = XOR) and an output inverter of two fingers (cx_xor_buf in
# cells/common/complex.tcl): B inverter on the left, AOI22 nfet_01v8_lvt
# 0.42 / pfet_01v8 0.755, a select inverter of two fingers, output
# 2 x 0.65 / 2 x 0.55 on the select inverter's rail column.
# Pin labels on site centres (0.23 + 0.46 k): the retargeter puts them on
# urow333's tracks without moving them.
# Ports (schematic order): A B VGND VNB VPB VPWR Y
sc_begin urow272__xnor2_2 14
sc_implants
lt_init 0.42 0.755
set p [cx_xor_buf 0.46 0 0.55]
sc_pin A 1 [expr {[dict get $p c4] - 0.06}] $lt(yh) input signal
sc_pin B 2 [dict get $p gb] $lt(yh) input signal
sc_rails 3 4 5 6
sc_pin Y 7 [dict get $p x] $lt(yh) output signal
sc_end
