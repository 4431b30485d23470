# urow272__dlclkp_4: latch-based clock gate, GCLK = CLK & EN, EN = GATE latched while CLK low.
#   I0 CLK -> CKB; C2 clocked inverter GATE -> X (on while CLK=0: N CKB, P CLK);
#   C1 clocked inverter M -> X (on while CLK=1: N CLK, P CKB); I1 X -> M (two fingers);
#   NAND2 (M, CLK) -> NB, four units of 2 fingers per input; I2 NB -> GCLK (8 fingers, for 40 fF).
#   Sized so CLK->GCLK at 40 fF equals dlclkp_1's at 10 fF (4x load, 4x NAND and I2).
# Ports (schematic order): CLK GATE VGND VNB VPB VPWR GCLK
sc_begin urow272__dlclkp_4 46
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
# C2: X2 | CK2 | GATE | s3 ; CK2 N half (CKB) contact left of X2
lt_ndiff 3.25 4.07; lt_pdiff 3.25 4.07
lt_col 3.25 d; lt_col 4.07 s
lt_ngate 3.48 [expr {$yl + 0.085}]; lt_hpoly 2.83 3.48 $yl; lt_pc 2.83 $yl
lt_hli 2.44 2.83 $yl
lt_pgate 3.48 [expr {$yh - 0.085}]
lt_gate 3.84
lt_hpoly 3.84 4.07 $yl; lt_pc 4.07 $yl
# I1: X -> M, two fingers (M drives the four NAND units); X contact over b0 in the
# high row, li from X2
lt_ndiff 4.63 5.55; lt_pdiff 4.63 5.55
lt_col 4.63 s; lt_col 5.09 d; lt_col 5.55 s
lt_gate 4.86; lt_gate 5.32
lt_pc 4.63 $yh; lt_hpoly 4.63 5.32 $yh
lt_hli 3.25 4.63 $yh
# X1 - X2 on met1 over the P diffusion
lt_via 1.17 2.1; lt_via 3.25 2.1; lt_hm1 1.17 3.25 2.1
# M back to C1's input on met1 over the N diffusion
lt_via 0.35 1.2; lt_vm1 0.35 0.5 1.2; lt_via 5.09 0.5; lt_hm1 0.35 5.09 0.5
# NAND2 (4 units) + I2 (8 fingers) (lt_gate_out): M from I1's drain column, CLK from the via at 2.85
lassign [lt_gate_out 6.34 4 8 5.09 2.85] xg xe
sc_pin CLK 1 1.59 $yl input clock
sc_pin GATE 2 4.07 $yl input signal
sc_rails 3 4 5 6
sc_pin GCLK 7 $xg 2.0 output clock
sc_end
