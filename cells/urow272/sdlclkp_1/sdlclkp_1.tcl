# urow272__sdlclkp_1: scan clock gate, GCLK = CLK & EN, EN = (GATE | SCE) latched while CLK low.
#   I0 CLK -> CKB; NOR2 (GATE, SCE) -> ENB; C2 clocked inverter ENB -> X (on while CLK=0:
#   N CKB, P CLK); C1 clocked inverter M -> X (on while CLK=1: N CLK, P CKB); I1 X -> M;
#   NAND2 (X, CLK) -> NB, 2 fingers per input; I2 NB -> GCLK (2 fingers).
#   The latch stores EN on X (not on M as in dlclkp_1): the NOR's inversion is undone there,
#   so the enable needs no extra inverter.
# Ports (schematic order): CLK GATE SCE VGND VNB VPB VPWR GCLK
sc_begin urow272__sdlclkp_1 25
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
# I0: CLK (poly from CK1's low row) -> CKB (a1); CLK poly on to CK2's P half
lt_ndiff 1.98 2.44; lt_pdiff 1.98 2.44
lt_col 1.98 s; lt_col 2.44 d
lt_gate 2.21
lt_hpoly 1.59 2.21 $yl
lt_hpoly 2.21 3.48 $yh
# CLK out to the NAND on met1 (high row)
lt_pcv 2.85 $yh; lt_via 2.85 $yh
# C2: X2 | CK2 | ENB | s3 ; CK2 N half (CKB) contact left of X2
lt_ndiff 3.25 4.07; lt_pdiff 3.25 4.07
lt_col 3.25 d; lt_col 4.07 s
lt_ngate 3.48 [expr {$yl + 0.085}]; lt_hpoly 2.83 3.48 $yl; lt_pc 2.83 $yl
lt_hli 2.44 2.83 $yl
lt_pgate 3.48 [expr {$yh - 0.085}]
lt_gate 3.84
lt_hpoly 3.84 4.07 $yl; lt_pc 4.07 $yl
# NOR2: N ENB | GATE | VGND | SCE | ENB (parallel), P VPWR | GATE | p | SCE | ENB (series)
lt_ndiff 4.63 5.55; lt_pdiff 4.63 5.55
lt_ndrain 4.63 $yl; sc_column 4.63 s 0 $lt(wp)
sc_column 5.09 s $lt(wn) 0
lt_col 5.55 d
lt_gate 4.86; lt_gate 5.32
# ENB: N drains and P drain in the low row, on to C2's input contact
lt_hli 4.07 5.55 $yl
# GATE contact on its gate (high row); SCE's gate jogs in poly under ENB's li to the right
lt_pc 4.86 $yh
lt_hpoly 5.32 5.98 $yh; lt_pcv 5.98 $yh
# I1: X -> M, one finger; X arrives on met1 in the low row
lt_ndiff 6.43 6.89; lt_pdiff 6.43 6.89
lt_col 6.43 s; lt_col 6.89 d
lt_gate 6.66
lt_pc 6.43 $yl; lt_hpoly 6.43 6.66 $yl; lt_via 6.43 $yl
# X1 - X2 on met1 over the P diffusion
lt_via 1.17 2.1; lt_via 3.25 2.1; lt_hm1 1.17 3.25 2.1
# M back to C1's input on met1 over the N diffusion
lt_via 0.35 1.2; lt_vm1 0.35 0.5 1.2; lt_via 6.89 0.5; lt_hm1 0.35 6.89 0.5
# NAND2 + I2 (lt_gate_out): X from C2's drain column (met1, low row, past I1's input),
# CLK from the via at 2.85
# CLK jogs up to the X1-X2 track (y 2.1) over GATE and SCE: their contacts stay reachable
lassign [lt_gate_out 7.68 1 2 3.25 2.85 {3.9 2.1}] xg xe
sc_pin CLK 1 1.59 $yl input clock
sc_pin GATE 2 4.86 $yh input signal
sc_pin SCE 3 5.98 $yh input signal
sc_rails 4 5 6 7
sc_pin GCLK 8 $xg 2.0 output clock
sc_end
