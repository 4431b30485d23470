# flop.tcl -- Magic procedures for the flip-flop family (df*, edf*, sdf*).
#
# A flip-flop is two latches of the latch family's parts (cells/common/latch.tcl:
# split gates with N halves contacted in the low row lt(yl), P halves in the high
# row lt(yh)), drawn for speed:
#   master  TG1 D -> X (N CKB, P CLK), I_m X -> M, C2 M -> X (on while CLK = 1)
#   slave   TG2 M -> Y (N CLK, P CKB2), C4 Q -> Y (on while CLK = 0), I_s Y -> Q
# CLK -> Q is TG2 (its N half on CLK itself) and I_s: the slave takes M from a static
# inverter, not from a clocked stage, and there is no clock buffer in the path.
# Each half has its own clock inverter between the two split gates it feeds (as
# dlxtp_1's I0): the inverter's gate poly runs on to one split gate, its output li
# to the other, so the clocks need met1 only for CLK from one half to the other.
#
# Every gate needs a way out to a poly contact: a split gate next to a drain column
# at the end of a strip jogs under that column's li into the gap beyond it; a full
# gate next to a source column takes a contact over it (nothing beyond it in that
# row).  met1: X on the low track (y 0.5, over the N diffusion), M-Y on the high
# track (y 2.1, over the P diffusion), CLK in the high contact row.
# Procedures are prefixed ff_.

# Transmission gate a | g | y (N half gn, P half gp) with both halves jogging
# right under y's column to contacts at y + 0.42 (low row N, high row P).
# Returns the x of the contacts.
proc ff_tg_right {xa} {
    global lt
    set yl $lt(yl); set yh $lt(yh)
    set g [expr {$xa + 0.23}]; set xy [expr {$xa + 0.46}]; set xc [expr {$xy + 0.42}]
    lt_ndiff $xa $xy; lt_pdiff $xa $xy
    lt_col $xa d; lt_col $xy d
    lt_ngate $g [expr {$yl + 0.085}]; lt_hpoly $g $xc $yl; lt_pc $xc $yl
    lt_pgate $g [expr {$yh - 0.085}]; lt_hpoly $g $xc $yh; lt_pc $xc $yh
    return $xc
}

# Clock inverter s | g | out right of a contact pair at xc (as dlxtp_1's I0):
# its input arrives in poly from the contact in row `in_row` (yl or yh), its output
# li goes back to the contact in the other row; its gate poly runs on to the right
# in row `on_row`, under the output column, to x_to.  Returns the output column.
proc ff_ckinv {xc in_row on_row x_to} {
    global lt
    set yin $lt($in_row)
    set yout [expr {$in_row eq "yl" ? $lt(yh) : $lt(yl)}]
    set s [expr {$xc + 0.39}]; set g [expr {$s + 0.23}]; set o [expr {$s + 0.46}]
    lt_ndiff $s $o; lt_pdiff $s $o
    lt_col $s s; lt_col $o d
    lt_gate $g
    lt_hpoly $xc $g $yin
    lt_hli $xc $o $yout
    lt_hpoly $g $x_to $lt($on_row)
    return $o
}

# Clocked inverter xo | gc | ga | s with gc's halves fed from the left (the N half
# in poly from the low row, the P half from the high row, both passing under xo's
# column) and ga contacted over s in row `a_row`.  Returns s.
proc ff_cinv_left {xo a_row} {
    global lt
    set gc [expr {$xo + 0.23}]; set ga [expr {$xo + 0.59}]; set s [expr {$xo + 0.82}]
    lt_ndiff $xo $s; lt_pdiff $xo $s
    lt_col $xo d; lt_col $s s
    lt_ngate $gc [expr {$lt(yl) + 0.085}]
    lt_pgate $gc [expr {$lt(yh) - 0.085}]
    lt_gate $ga
    lt_hpoly $ga $s $lt($a_row); lt_pc $s $lt($a_row)
    return $s
}

# Inverter of nf fingers s | g | d | g | s ..., input contact over the first source
# column in row `in_row`, fingers joined in poly in that row.  Returns the x of the
# first drain column and of the last column.
proc ff_inv {x0 nf in_row} {
    global lt
    set xl [expr {$x0 + $nf * 0.46}]
    lt_ndiff $x0 $xl; lt_pdiff $x0 $xl
    for {set j 0} {$j <= $nf} {incr j} { lt_col [expr {$x0 + $j * 0.46}] [expr {$j % 2 ? "d" : "s"}] }
    for {set j 0} {$j < $nf} {incr j} { lt_gate [expr {$x0 + 0.23 + $j * 0.46}] }
    lt_pc $x0 $lt($in_row); lt_hpoly $x0 [expr {$xl - 0.23}] $lt($in_row)
    set dl [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * 0.46}]
    if {$dl > $x0 + 0.46} { lt_hli [expr {$x0 + 0.46}] $dl [expr {$in_row eq "yl" ? $lt(yh) : $lt(yl)}] }
    return [list [expr {$x0 + 0.46}] $xl]
}

# Master: TG1 D | tg1 | X_A (contacts G1: low CKB, high CLK), the clock inverter
# (CLK from G1's high contact, CKB back to its low one, its gate poly on in the low
# row to C2's N half), G2 (CKB contact in the high row for C2's P half), C2
# X_C | CLK/CKB | M | s_C with M's contact over s_C in the high row.
# Returns {x_a g1 x_c s_c}.
proc ff_master {x0} {
    global lt
    set yh $lt(yh)
    set g1 [ff_tg_right $x0]
    set xo [expr {$g1 + 0.85 + 0.39 + 0.42}]
    set ckb [ff_ckinv $g1 yh yl [expr {$xo + 0.23}]]
    set g2 [expr {$ckb + 0.39}]
    lt_pc $g2 $yh; lt_hli $ckb $g2 $yh; lt_hpoly $g2 [expr {$xo + 0.23}] $yh
    set sc [ff_cinv_left $xo yh]
    return [list [expr {$x0 + 0.46}] $g1 $xo $sc]
}

# Slave clocking and feedback right of TG2's contacts G3 (low CLK, high CKB2):
# the slave clock inverter (CLK from G3's low contact, CKB2 back to its high one,
# gate poly on in the high row to C4's P half), G4 (CKB2 contact in the low row for
# C4's N half), C4 Y_F | CKB2/CLK | Q | s_F with Q's contact over s_F in the low row.
# Returns {y_f s_f}.
proc ff_slave {g3} {
    global lt
    set yl $lt(yl)
    set xf [expr {$g3 + 0.85 + 0.39 + 0.42}]
    set ckb2 [ff_ckinv $g3 yl yh [expr {$xf + 0.23}]]
    set g4 [expr {$ckb2 + 0.39}]
    lt_pc $g4 $yl; lt_hli $ckb2 $g4 $yl; lt_hpoly $g4 [expr {$xf + 0.23}] $yl
    set sf [ff_cinv_left $xf yl]
    return [list $xf $sf]
}

# met1 shared by the family: X (X_A, X_C, the X input contact at xi in the low row)
# on the low track; Y (Y, Y_F, the output stage's Y contact at yi in the high row) on
# the high track; CLK from G1's high contact to G3's low contact in the high row.
proc ff_met1 {xa xc xi xy xf yi g1 g3 {yrow yh}} {
    global lt
    set yl $lt(yl); set yh $lt(yh)
    lt_via $xa 0.5; lt_via $xc 0.5; lt_hm1 $xa $xi 0.5
    lt_vm1 $xi 0.5 $yl; lt_via $xi $yl
    lt_via $xy 2.1; lt_via $xf 2.1; lt_hm1 $xy $yi 2.1
    lt_vm1 $yi $lt($yrow) 2.1; lt_via $yi $lt($yrow)
    lt_via $g1 $yh; lt_hm1 $g1 $g3 $yh
    lt_vm1 $g3 $yl $yh; lt_via $g3 $yl
}

# The D flip-flop (dfxtp, dfxbp): pins CLK D Q from column x0 = D; nfo: I_s
# fingers; qn: add I_q Q -> Q_N (one finger, Q's contact over its source column in
# the low row, Q li on from I_s).  I_m and TG2 share M: s_m | X | M | tg2 | Y, X's
# contact over s_m in the low row, M li in the high row from C2's M contact.
# Returns a dict of pin columns.
proc ff_dfx {x0 nfo {qn 0}} {
    global lt
    set yl $lt(yl); set yh $lt(yh)
    lassign [ff_master $x0] xa g1 xc sc
    set sm [expr {$sc + 0.56}]
    lt_ndiff $sm [expr {$sm + 0.46}]; lt_pdiff $sm [expr {$sm + 0.46}]
    lt_col $sm s
    lt_gate [expr {$sm + 0.23}]
    lt_pc $sm $yl; lt_hpoly $sm [expr {$sm + 0.23}] $yl
    set xm [expr {$sm + 0.46}]
    set g3 [ff_tg_right $xm]
    set xy [expr {$xm + 0.46}]
    lt_hli $sc $xm $yh
    lassign [ff_slave $g3] xf sf
    # I_s: Y -> Q, input contact over its first source column in the high row
    set si [expr {$sf + 0.56}]
    lassign [ff_inv $si $nfo yh] xq xend
    lt_hli $sf $xq $yl
    set r [dict create d $x0 clk $g1 q $xq end $xend]
    if {$qn} {
        set sq [expr {$xend + 0.56}]
        lassign [ff_inv $sq 1 yl] xqn xend
        lt_hli $xq $sq $yl
        dict set r qn $xqn
        dict set r end $xend
    }
    ff_met1 $xa $xc $sm $xy $xf $si $g1 $g3
    return $r
}

# The D flip-flop with active-low reset (dfrtp): RESET_B low forces M = 1 and Y = 1
# (Q = 0) in either clock phase; no inverter of RESET_B is needed.
#   I_m becomes NAND2(X, RESET_B) -> M: c0 | X | c1 | RB | c2, c0 N VGND / P M,
#   c1 P VPWR only, c2 M; X's contact over c0 in the low row, RB's beyond c2 (low
#   row); then TG2 M2 | tg2 | Y.
#   C4 becomes a clocked NAND: Y_F | CKB2/CLK | Q | RB (N only) | s_F, the N stack
#   Y-CKB2-Q-RESET_B-VGND; RB's contact over s_F in the low row, Q's in the high row
#   (its poly passes over the N-only RB gate).
#   The pull-up of Y in reset: a P-only gate after I_s, VPWR (I_s's last source) |
#   RB | Y_P, its contact right under it in the low row; Y_P joins Y on the high track.
#   I_s (Y -> Q, nfo fingers) takes Y in the low row; Q li in the high row to C4.
#   RESET_B: the three contacts on the low track.
#
# set 1 (dfstp): the same core storing !D: an input inverter D -> DN sharing TG1's
# input column, and the output a buffer Y -> I_a -> YB -> I_s -> Q (C4 takes YB):
# forcing the core's Q side low (RESET_B := SET_B) then sets Q.
proc ff_dfr {x0 nfo {qn 0} {set 0}} {
    global lt row
    set yl $lt(yl); set yh $lt(yh)
    if {$set} {
        set s0 $x0; set x0 [expr {$x0 + 0.46}]
        lt_ndiff $s0 $x0; lt_pdiff $s0 $x0
        lt_col $s0 s
        lt_gate [expr {$s0 + 0.23}]
        lt_pc $s0 $yl; lt_hpoly $s0 [expr {$s0 + 0.23}] $yl
    }
    lassign [ff_master $x0] xa g1 xc sc
    set c0 [expr {$sc + 0.56}]
    set c1 [expr {$c0 + 0.46}]; set c2 [expr {$c1 + 0.46}]
    lt_ndiff $c0 $c2; lt_pdiff $c0 $c2
    sc_column $c0 s $lt(wn) 0; lt_pdrain $c0 $yh
    sc_column $c1 s 0 $lt(wp)
    lt_col $c2 d
    lt_gate [expr {$c0 + 0.23}]; lt_gate [expr {$c1 + 0.23}]
    lt_pc $c0 $yl; lt_hpoly $c0 [expr {$c0 + 0.23}] $yl
    set rb [expr {$c2 + 0.42}]
    lt_hpoly [expr {$c1 + 0.23}] $rb $yl; lt_pc $rb $yl
    set xm [expr {$c2 + 0.84}]
    set g3 [ff_tg_right $xm]
    set xy [expr {$xm + 0.46}]
    lt_hli $sc $xm $yh
    # slave clock inverter and G4 as ff_slave; C4 with the N-only RB gate
    set xf [expr {$g3 + 0.85 + 0.39 + 0.42}]
    set ckb2 [ff_ckinv $g3 yl yh [expr {$xf + 0.23}]]
    set g4 [expr {$ckb2 + 0.39}]
    lt_pc $g4 $yl; lt_hli $ckb2 $g4 $yl; lt_hpoly $g4 [expr {$xf + 0.23}] $yl
    set sf [expr {$xf + 1.18}]
    lt_ndiff $xf $sf; lt_pdiff $xf $sf
    lt_col $xf d; lt_col $sf s
    lt_ngate [expr {$xf + 0.23}] [expr {$yl + 0.085}]
    lt_pgate [expr {$xf + 0.23}] [expr {$yh - 0.085}]
    lt_gate [expr {$xf + 0.59}]
    lt_ngate [expr {$xf + 0.95}] [expr {$yl + 0.085}]
    lt_hpoly [expr {$xf + 0.59}] $sf $yh; lt_pc $sf $yh
    lt_hpoly [expr {$xf + 0.95}] $sf $yl; lt_pc $sf $yl
    # I_s, then the P-only pull-up
    set si [expr {$sf + 0.56}]
    if {$set} {
        # I_a Y -> YB (Y's contact in the low row), YB li in the high row to C4 and I_s
        lassign [ff_inv $si 1 yl] xyb xe
        set s2 [expr {$xe + 0.56}]
        lassign [ff_inv $s2 $nfo yh] xq xend
        lt_hli $sf $s2 $yh
    } else {
        lassign [ff_inv $si $nfo yl] xq xend
        lt_hli $sf $xq $yh
    }
    set gp [expr {$xend + 0.23}]; set yp [expr {$xend + 0.46}]
    lt_pdiff $xend $yp
    lt_pgate $gp $yl; lt_pc $gp $yl
    lt_pdrain $yp 1.83
    set r [dict create d [expr {$set ? $s0 : $x0}] clk $g1 q $xq rb $gp end $yp]
    if {$qn} {
        # I_q Q -> Q_N after the pull-up; Q li in the high row over the pull-up, its
        # contact over I_q's source column in the high row
        set sq [expr {$yp + 0.56}]
        lassign [ff_inv $sq 1 yh] xqn xe
        lt_hli $xq $sq $yh
        dict set r qn $xqn
        dict set r end $xe
    }
    ff_met1 $xa $xc $c0 $xy $xf $si $g1 $g3 yl
    lt_via $yp 2.1; lt_hm1 $si $yp 2.1
    # RESET_B on the low track
    foreach x [list $rb $sf $gp] { lt_via $x $yl; lt_vm1 $x 0.5 $yl }
    lt_hm1 $rb $gp 0.5
    return $r
}
