# urow272__dfxtp_2: D flip-flop, rising edge (cells/common/flop.tcl, ff_dfx): dfxtp_1 with
# I_s of 4 fingers.
# Ports (schematic order, the kit's): CLK D VGND VNB VPB VPWR Q
sc_begin urow272__dfxtp_2 24
sc_implants
lt_init 0.45 0.72
set f [ff_dfx 0.35 4]
sc_pin CLK 1 [dict get $f clk] $lt(yh) input clock
sc_pin D 2 [dict get $f d] 1.2 input signal
sc_rails 3 4 5 6
sc_pin Q 7 [dict get $f q] 2.0 output signal
sc_end
