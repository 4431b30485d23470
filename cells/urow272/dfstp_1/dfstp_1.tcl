# urow272__dfstp_1: D flip-flop, rising edge, active-low asynchronous set
# (cells/common/flop.tcl, ff_dfr with set): dfrtp_1's core storing !D (input inverter
# D -> DN), the output a buffer Y -> YB -> Q; SET_B low forces the core's Y high: Q = 1.
# Ports (schematic order, the kit's): CLK D SET_B VGND VNB VPB VPWR Q
sc_begin urow272__dfstp_1 30
sc_implants
lt_init 0.45 0.72
set f [ff_dfr 0.35 2 0 1]
sc_pin CLK 1 [dict get $f clk] $lt(yh) input clock
sc_pin D 2 [dict get $f d] $lt(yl) input signal
sc_pin SET_B 3 [dict get $f rb] $lt(yl) input signal
sc_rails 4 5 6 7
sc_pin Q 8 [dict get $f q] 2.0 output signal
sc_end
