# urow272__dfrtp_2: D flip-flop, rising edge, active-low asynchronous reset, drive 2 (I_s of 4 fingers)
# (cells/common/flop.tcl, ff_dfr): dfxtp_1 with I_m a NAND2(X, RESET_B), the slave feedback
# a clocked NAND with RESET_B and a pull-up P on Y (RESET_B): Q = 0 in either clock phase.
# Ports (schematic order, the kit's): CLK D RESET_B VGND VNB VPB VPWR Q
sc_begin urow272__dfrtp_2 28
sc_implants
lt_init 0.45 0.72
set f [ff_dfr 0.34 4]
sc_pin CLK 1 [dict get $f clk] $lt(yh) input clock
sc_pin D 2 [dict get $f d] 1.2 input signal
sc_pin RESET_B 3 [dict get $f rb] $lt(yl) input signal
sc_rails 4 5 6 7
sc_pin Q 8 [dict get $f q] 2.0 output signal
sc_end
