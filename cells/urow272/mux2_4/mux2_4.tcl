# urow272__mux2_4: 2:1 mux, X = S ? A1 : A0: the inverting core of mux2i_1
# (cx_mux_core: AOI22 0.42/0.755 with its select inverter) and three output
# inverters of 1 (0.65/0.70), 2 and 4 (0.65/1.00) fingers (cx_mux_out): the core, whose
# rise goes through two pfet_01v8 in series, drives one finger only.
# Pin labels on site centres (0.23 + 0.46 k): the retargeter puts them on
# urow333's tracks without moving them.
# Ports (schematic order): A0 A1 S VGND VNB VPB VPWR X
sc_begin urow272__mux2_4 19
sc_implants
lt_init 0.42 0.755
set p [cx_mux_core 0.33 0.36]
set xx [cx_mux_out $p {{1 0.65 0.70} {2 0.65 1.00} {4 0.65 1.00}}]
sc_pin A0 1 1.15 $lt(yh) input signal
sc_pin A1 2 [dict get $p d1] [expr {$lt(yh) - 0.04}] input signal
sc_pin S 3 2.53 $lt(yh) input signal
sc_rails 4 5 6 7
sc_pin X 8 $xx 1.16 output signal
sc_end
