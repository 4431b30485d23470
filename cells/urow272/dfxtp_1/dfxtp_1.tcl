# urow272__dfxtp_1: D flip-flop, rising edge (cells/common/flop.tcl, ff_dfx).
#   master TG1 D -> X (N CKB, P CLK), I_m X -> M, C2 M -> X; slave TG2 M -> Y
#   (N CLK, P CKB2), C4 Q -> Y, I_s Y -> Q (2 fingers); clock inverters CLK -> CKB, CKB2.
# Ports (schematic order, the kit's): CLK D VGND VNB VPB VPWR Q
sc_begin urow272__dfxtp_1 22
sc_implants
lt_init 0.45 0.72
set f [ff_dfx 0.35 2]
sc_pin CLK 1 [dict get $f clk] $lt(yh) input clock
sc_pin D 2 [dict get $f d] 1.2 input signal
sc_rails 3 4 5 6
sc_pin Q 7 [dict get $f q] 2.0 output signal
sc_end
