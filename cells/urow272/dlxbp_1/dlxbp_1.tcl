# urow272__dlxbp_1: D latch, transparent while GATE is high, with Q and Q_N.
#   I0 GATE -> GB; C1 clocked inverter D -> X (on while GATE=1: N GATE, P GB);
#   C2 clocked inverter Q -> X (on while GATE=0: N GB, P GATE); I1 X -> Q (2 fingers).
#   I2 Q -> Q_N (one finger, input contact over its source column in the low row).
# Ports (schematic order): D GATE VGND VNB VPB VPWR Q Q_N
sc_begin urow272__dlxbp_1 16
sc_implants
lt_init 0.45 0.72
set yl $lt(yl); set yh $lt(yh)
# C1: s0 | D | CK1 | X1 ; CK1 contacts right of X1 (GATE low, GB high)
lt_ndiff 0.35 1.17; lt_pdiff 0.35 1.17
lt_col 0.35 s; lt_col 1.17 d
lt_gate 0.58
lt_pc 0.35 1.2; lt_hpoly 0.35 0.58 1.2
lt_ngate 0.94 [expr {$yl + 0.085}]; lt_hpoly 0.94 1.59 $yl; lt_pc 1.59 $yl
lt_pgate 0.94 [expr {$yh - 0.085}]; lt_hpoly 0.94 1.59 $yh; lt_pc 1.59 $yh
lt_hli 1.59 2.44 $yh
# I0: GATE (poly from CK1's low row) -> GB (a1); GATE poly on to CK2's P half
lt_ndiff 1.98 2.44; lt_pdiff 1.98 2.44
lt_col 1.98 s; lt_col 2.44 d
lt_gate 2.21
lt_hpoly 1.59 2.21 $yl
lt_hpoly 2.21 3.48 $yh
# C2: X2 | CK2 | Qg | s3 ; CK2 N half (GB) contact left of X2
lt_ndiff 3.25 4.07; lt_pdiff 3.25 4.07
lt_col 3.25 d; lt_col 4.07 s
lt_ngate 3.48 [expr {$yl + 0.085}]; lt_hpoly 2.83 3.48 $yl; lt_pc 2.83 $yl
lt_hli 2.44 2.83 $yl
lt_pgate 3.48 [expr {$yh - 0.085}]
lt_gate 3.84
lt_hpoly 3.84 4.07 $yl; lt_pc 4.07 $yl
lt_hli 4.07 5.09 $yl
# I1: X -> Q, two fingers; X contact over b0 in the high row
lt_ndiff 4.63 5.55; lt_pdiff 4.63 5.55
lt_col 4.63 s; lt_col 5.09 d; lt_col 5.55 s
lt_gate 4.86; lt_gate 5.32
lt_pc 4.63 $yh; lt_hpoly 4.63 5.32 $yh
# I2: Q -> Q_N
lt_ndiff 6.11 6.57; lt_pdiff 6.11 6.57
lt_col 6.11 s; lt_col 6.57 d
lt_gate 6.34
lt_pc 6.11 $yl; lt_hpoly 6.11 6.34 $yl
lt_hli 5.09 6.11 $yl
# X: X1, X2 and I1's input on met1
lt_via 1.17 $yh; lt_via 3.25 $yh; lt_via 4.63 $yh; lt_hm1 1.17 4.63 $yh
sc_pin D 1 0.35 1.2 input signal
sc_pin GATE 2 1.59 $yl input clock
sc_rails 3 4 5 6
sc_pin Q 7 5.09 2.0 output signal
sc_pin Q_N 8 6.57 2.0 output signal
sc_end
