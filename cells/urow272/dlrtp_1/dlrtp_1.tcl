# urow272__dlrtp_1: D latch, transparent while GATE is high, active-low reset.
#   I0 GATE -> GB; C1 clocked inverter D -> X (on while GATE=1: N GATE, P GB);
#   C2 clocked inverter Q -> X (on while GATE=0: N GB, P GATE);
#   I3 RESET_B -> RST; NOR2 (X, RST) -> Q, two fingers per input (dlxtp_1's I1 with
#   the reset added: Q is forced low, and C2 then holds X high, in either GATE state).
# Ports (schematic order): D GATE RESET_B VGND VNB VPB VPWR Q
sc_begin urow272__dlrtp_1 18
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
# NOR2, gates X X RST RST:  N  VGND | X | Q | X | VGND | RST | Q    | RST | VGND
#                           P  p    | X | Q | X | p    | RST | VPWR | RST | p
# X next to the output, RST next to VPWR: p stays at VPWR while RESET_B is high, so Q
# neither charges nor discharges it.
lt_ndiff 4.73 6.57; lt_pdiff 4.73 6.57
foreach x {4.73 5.65 6.57} { sc_column $x s $lt(wn) 0; lt_pdrain $x $yh }
lt_col 5.19 d
lt_ndrain 6.11 $yl; sc_column 6.11 s 0 $lt(wp)
foreach x {4.96 5.42 5.88 6.34} { lt_gate $x }
# Q: the full Q column and the N drain in the low row, on to C2's input contact
lt_hli 4.07 6.11 $yl
# p: met1 in the high row over the Q column (4.73-5.65), li on to 6.57
lt_via 4.73 $yh; lt_via 5.65 $yh; lt_hm1 4.73 5.65 $yh
lt_hli 5.65 6.57 $yh
# X gates: poly in the high row from a contact left of the NOR; RST gates: to the right
lt_hpoly 4.30 5.42 $yh; lt_pc 4.30 $yh; lt_via 4.30 $yh
lt_hpoly 5.88 7.00 $yh; lt_pcv 7.00 $yh
# I3: RESET_B -> RST
lt_ndiff 7.45 7.91; lt_pdiff 7.45 7.91
lt_col 7.45 s; lt_col 7.91 d
lt_gate 7.68
lt_pc 7.45 $yl; lt_hpoly 7.45 7.68 $yl
lt_hli 7.00 7.91 $yh
# X: X1, X2 and the NOR's X contact on met1
lt_via 1.17 $yh; lt_via 3.25 $yh; lt_hm1 1.17 4.30 $yh
sc_pin D 1 0.35 1.2 input signal
sc_pin GATE 2 1.59 $yl input clock
sc_pin RESET_B 3 7.45 $yl input signal
sc_rails 4 5 6 7
sc_pin Q 8 5.19 2.0 output signal
sc_end
