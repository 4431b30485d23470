# urow272__sdlclkp_1: scan clock gate, GCLK = CLK & EN, EN = (GATE | SCE) latched while CLK low.
#   I0 CLK -> CKB; C2 clocked NOR2 (GATE, SCE) -> X (on while CLK=0): N X-CKB-n2 then GATE || SCE
#   to VGND; P two chains X-CLK-GATE/SCE-VPWR (chain a X-CLK-SCE-GATE-VPWR, chain b
#   X-CLK-GATE-SCE-VPWR); C1 clocked inverter M -> X (on while CLK=1: N CLK, P CKB);
#   I1 X -> M (one finger, N 0.565); NAND2 (M, CLK) -> NB, 2 fingers per input; I2 NB -> GCLK (2 fingers).
#   The OR sits in the latch's input stage (no NOR2 before it), so GATE reaches X through one
#   stage, and the output side is dlclkp_1's.  Chain b is a P-only stack (no N under it).
# Ports (schematic order): CLK GATE SCE VGND VNB VPB VPWR GCLK
sc_begin urow272__sdlclkp_1 26
sc_implants
lt_init 0.45 0.72
set yl $lt(yl); set yh $lt(yh)
# C1: s0 | M | CK1 | X1 ; CK1 contacts right of X1 (CLK low, CKB high)
lt_ndiff 0.35 1.17; lt_pdiff 0.35 1.17
lt_col 0.35 s; lt_col 1.17 d
lt_gate 0.58
lt_pc 0.35 1.2; lt_hpoly 0.35 0.58 1.2
lt_ngate 0.94 [expr {$yl + 0.085}]; lt_hpoly 0.94 1.59 $yl; lt_pc 1.59 $yl
lt_pgate 0.94 [expr {$yh - 0.085}]; lt_hpoly 0.94 1.59 $yh; lt_pc 1.59 $yh
lt_hli 1.59 2.44 $yh
# I0: CLK (poly from CK1's low row) -> CKB (a1); CLK poly on to C2's first P half
lt_ndiff 1.98 2.44; lt_pdiff 1.98 2.44
lt_col 1.98 s; lt_col 2.44 d
lt_gate 2.21
lt_hpoly 1.59 2.21 $yl
lt_hpoly 2.21 3.48 $yh
# CLK out to the NAND on met1 (high row)
lt_pcv 2.85 $yh; lt_via 2.85 $yh
# C2, columns c0 3.25 .. c6 6.01, gates g1 3.48 .. g6 5.78:
#   N  X | CKB | n2 | SCE  | VGND | GATE | n2                      (c0 .. c3)
#   P  X | CLK | .  | SCE  | .    | GATE | VPWR | SCE | . | GATE | . | CLK | X
# N 0.565 wide (C2 and I1): nothing but li1 in the low row above them, so the N
# diffusion may grow up to 0.075 (poly.4) below the poly runs there (setup 98 -> 76 ps)
set wn2 0.565
lt_ndiff 3.25 4.63 $wn2; lt_pdiff 3.25 6.01
lt_col 3.25 d $wn2
lt_ndrain 3.71 $yl $wn2
sc_column 4.17 s $lt(wn) 0
lt_ndrain 4.63 $yl $wn2; sc_column 4.63 s 0 $lt(wp)
lt_hli 3.71 4.63 $yl
# g1: N half CKB (contact left of X in the low row), P half CLK (poly from I0, high row)
lt_ngate 3.48 [expr {$yl + 0.085}] $wn2; lt_hpoly 2.83 3.48 $yl; lt_pc 2.83 $yl
lt_hli 2.44 2.83 $yl
lt_pgate 3.48 [expr {$yh - 0.085}]
# g2 SCE, g3 GATE: full gates
lt_gate 3.94 $wn2; lt_gate 4.40 $wn2
# P-only gates: g4 SCE from a contact in the high row, joined to g2's on li1;
# g5 GATE from g3 in poly along the low row (under g4's end); g6 CLK from a contact
# in the low row, on met1 up to the CLK wire
lt_pgate 4.86 [expr {$yh - 0.085}]
lt_pgate 5.32 [expr {$yl - 0.085}]
lt_pgate 5.78 [expr {$yl - 0.085}]
lt_pc 3.94 $yh; lt_pc 4.86 $yh; lt_hli 3.94 4.86 $yh
lt_hpoly 4.40 5.32 $yl; lt_pc 5.09 $yl
lt_pc 5.78 $yl; lt_via 5.78 $yl; lt_vm1 5.78 $yl $yh
# X at c6 (P only), li down to the high row and on to I1's input
lt_pdrain 6.01 $yh
# I1: X -> M, one finger
lt_ndiff 6.57 7.03 $wn2; lt_pdiff 6.57 7.03
lt_col 6.57 s; lt_col 7.03 d $wn2
lt_gate 6.80 $wn2
lt_pc 6.57 $yh; lt_hpoly 6.57 6.80 $yh
lt_hli 6.01 6.57 $yh
# X1 - X2 (c0) - c6 on met1 over the P diffusion
lt_via 1.17 2.1; lt_via 3.25 2.1; lt_via 6.01 2.1; lt_hm1 1.17 6.01 2.1
# M back to C1's input on met1 over the N diffusion
lt_via 0.35 1.2; lt_vm1 0.35 0.5 1.2; lt_via 7.03 0.5; lt_hm1 0.35 7.03 0.5
# CLK from the via at 2.85 down to the low row, along it to 4.60 and back up: the
# high-row wire then starts right of SCE's contact at 3.94, which stays reachable
# from met1 (a router cannot drop a via on a pin under another net's met1)
lt_vm1 2.85 $yl $yh; lt_hm1 2.85 4.60 $yl; lt_vm1 4.60 $yl $yh
# NAND2 + I2 (lt_gate_out): M from I1's drain column, CLK from 4.60 in the high row
lassign [lt_gate_out 7.82 1 2 7.03 4.60] xg xe
sc_pin CLK 1 1.59 $yl input clock
sc_pin GATE 2 5.09 $yl input signal
sc_pin SCE 3 3.94 $yh input signal
sc_rails 4 5 6 7
sc_pin GCLK 8 $xg 2.0 output clock
sc_end
