# urow272__mux2i_1: inverting 2:1 mux, Y = !(S ? A1 : A0), an AOI22 with its
# own select inverter (cx_mux_core in cells/common/complex.tcl): nfet_01v8_lvt
# 0.42, pfet_01v8 0.755, two in series each way; select inverter 0.42/0.755.
# Pin labels on site centres (0.23 + 0.46 k): the retargeter puts them on
# urow333's tracks without moving them.
# Ports (schematic order): A0 A1 S VGND VNB VPB VPWR Y
sc_begin urow272__mux2i_1 9
sc_implants
lt_init 0.42 0.755
set p [cx_mux_core 0.33 0.36]
sc_pin A0 1 1.15 $lt(yh) input signal
sc_pin A1 2 [dict get $p d1] [expr {$lt(yh) - 0.04}] input signal
sc_pin S 3 2.53 $lt(yh) input signal
sc_rails 4 5 6 7
sc_pin Y 8 1.61 $lt(yl) output signal
sc_end
