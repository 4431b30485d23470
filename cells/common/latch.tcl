# latch.tcl -- Magic procedures for the latch and clock-gate family (dl*, sdl*).
#
# These cells need gates whose N and P halves carry different signals
# (clocked inverters: N half on one clock phase, P half on the other).  The
# diffusions are kept narrower than the template's maximum so that the N-P
# gap holds two rows of poly contacts: a low row (N-half contacts, lt(yl))
# and a high row (P-half contacts, lt(yh)); poly runs horizontally in the gap
# under li, li horizontally on the two rows, met1 where nets must cross.
# Procedures are prefixed lt_ so they cannot clash with other families.
#
# Vertical plan (um), from the rule table's row and the contact rules:
#   N diffusion ndiff_y0 .. ny1 (lt(wn) wide), P diffusion py0 .. pdiff_y1
#   low-row contact  >= 0.19 (licon.14) above ny1
#   high-row contact >= 0.235 (licon.9 + psdm.5a) below py0
#   rows 0.485 apart: two 0.27 poly pads 0.21 apart (poly.2) at one x.

proc lt_init {{wn 0.45} {wp 0.72}} {
    global row lt
    set lt(wn) $wn
    set lt(wp) $wp
    set lt(ny1) [expr {$row(ndiff_y0) + $wn}]
    set lt(py0) [expr {$row(pdiff_y1) - $wp}]
    set lt(yl) [expr {$lt(ny1) + 0.19 + 0.085}]
    set lt(yh) [expr {$lt(py0) - 0.235 - 0.085}]
    if {$lt(yh) - $lt(yl) < 0.48} { error "lt_init: diffusions too wide for two contact rows" }
    set lt(ym) [expr {($lt(yl) + $lt(yh)) / 2.0}]
}

# Diffusion strips from contact column x0 to contact column x1.
proc lt_ndiff {x0 x1 {wn ""}} {
    global row lt
    if {$wn eq ""} { set wn $lt(wn) }
    r ndiff [expr {$x0 - 0.145}] $row(ndiff_y0) [expr {$x1 + 0.145}] [expr {$row(ndiff_y0) + $wn}]
}
proc lt_pdiff {x0 x1 {wp ""}} {
    global row lt
    if {$wp eq ""} { set wp $lt(wp) }
    r pdiff [expr {$x0 - 0.145}] [expr {$row(pdiff_y1) - $wp}] [expr {$x1 + 0.145}] $row(pdiff_y1)
}

# Gate halves at x (L = 0.15).  The N half's poly runs from its end cap up to
# y_to; the P half's from y_to up to its end cap.  A full gate is both with
# the poly joined across the gap.
proc lt_ngate {x y_to {wn ""}} {
    global row lt
    if {$wn eq ""} { set wn $lt(wn) }
    set y1 [expr {$row(ndiff_y0) + $wn}]
    r poly [expr {$x - 0.075}] [expr {$row(ndiff_y0) - 0.13}] [expr {$x + 0.075}] $y_to
    r nmoslvt [expr {$x - 0.075}] $row(ndiff_y0) [expr {$x + 0.075}] $y1
}
proc lt_pgate {x y_from {wp ""}} {
    global row lt
    if {$wp eq ""} { set wp $lt(wp) }
    set y0 [expr {$row(pdiff_y1) - $wp}]
    r poly [expr {$x - 0.075}] $y_from [expr {$x + 0.075}] [expr {$row(pdiff_y1) + 0.13}]
    r pmos [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $row(pdiff_y1)
}
proc lt_gate {x {wn ""} {wp ""}} {
    global row
    lt_ngate $x $row(mid_po_y0) $wn
    lt_pgate $x $row(mid_po_y0) $wp
}

# Horizontal poly run at height y (0.17 tall) from x0 to x1, and a vertical one.
proc lt_hpoly {x0 x1 y} {
    r poly [expr {min($x0, $x1)}] [expr {$y - 0.085}] [expr {max($x0, $x1)}] [expr {$y + 0.085}]
}
proc lt_vpoly {x y0 y1} {
    r poly [expr {$x - 0.075}] [expr {min($y0, $y1)}] [expr {$x + 0.075}] [expr {max($y0, $y1)}]
}

# Poly contact at (x, y): poly pad 0.05 round it, 0.08 on the left and right
# (licon.8/8a), li1 over the contact extended by lx on the left, rx on the right
# (li.5 wants 0.08 one way; callers usually run li further as a wire).
proc lt_pc {x y {lx 0.08} {rx 0.08}} {
    r poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r locali [expr {$x - 0.085 - $lx}] [expr {$y - 0.085}] [expr {$x + 0.085 + $rx}] [expr {$y + 0.085}]
}

# Horizontal li1 wire (0.17 tall) at y, and a vertical one at x.
proc lt_hli {x0 x1 y} {
    r locali [expr {min($x0, $x1) - 0.085}] [expr {$y - 0.085}] [expr {max($x0, $x1) + 0.085}] [expr {$y + 0.085}]
}
proc lt_vli {x y0 y1} {
    r locali [expr {$x - 0.085}] [expr {min($y0, $y1) - 0.085}] [expr {$x + 0.085}] [expr {max($y0, $y1) + 0.085}]
}

# mcon at (x, y) with its met1 pad (0.03 enclosure, 0.06 on left and right).
proc lt_via {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
# met1 wires, 0.23 wide so that they match the via pads.
proc lt_hm1 {x0 x1 y} {
    r metal1 [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.115}]
}
proc lt_vm1 {x y0 y1} {
    r metal1 [expr {$x - 0.145}] [expr {min($y0, $y1) - 0.115}] [expr {$x + 0.145}] [expr {max($y0, $y1) + 0.115}]
}

# Contact column: sc_column with this family's diffusion widths.
proc lt_col {x kind {wn ""} {wp ""}} {
    global lt
    if {$wn eq ""} { set wn $lt(wn) }
    if {$wp eq ""} { set wp $lt(wp) }
    sc_column $x $kind $wn $wp
}

# Poly contact whose li1 runs 0.08 beyond it up and down (for a contact with
# li1 neighbours close on the left or right).
proc lt_pcv {x y} {
    r poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Drain contact on one side only, its li1 run into the gap to y (an N drain
# up to y, a P drain down to y); the other side of the column has no contact.
proc lt_ndrain {x y {wn ""}} {
    global row lt
    if {$wn eq ""} { set wn $lt(wn) }
    set c0 [expr {max($row(ndiff_y0) + 0.06, $row(ndrain_c0))}]
    set c1 [expr {$row(ndiff_y0) + $wn - 0.06}]
    r ndiffc [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
    r locali [expr {$x - 0.085}] [expr {$c0 - 0.08}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc lt_pdrain {x y {wp ""}} {
    global row lt
    if {$wp eq ""} { set wp $lt(wp) }
    set c0 [expr {$row(pdiff_y1) - $wp + 0.06}]
    set c1 [expr {min($row(pdiff_y1) - 0.06, $row(pdrain_c1))}]
    r pdiffc [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
    r locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$c1 + 0.08}]
}

# Clock-gate output: NB = NAND(M, CLK), GCLK = NOT NB, drawn for speed.
# nu NAND units side by side, each "B A A B" (B = CLK outside, A = M inside,
# 2 fingers per input): columns u0 NB | u1 VPWR(P) | u2 VGND(N), NB(P) |
# u3 VPWR(P) | u4 NB.  A contact at (u2, yl) from M on met1 (low row); B
# gates jog in poly (high row) out to contacts beyond u0/u4, shared between
# neighbouring units, joined by CLK on met1 (high row).  NB: li in the high
# row inside a unit, in the low row between units and on to I2's input.
# I2: nfo fingers from column s0, input contact over s0 (low row), GCLK drain
# columns joined in the high row.  mx: x of an M column whose li crosses the
# low row; cx: x of the CLK via already in the high row.
# Returns {x of the first GCLK column, x of I2's last column}.
proc lt_gate_out {c0 nu nfo mx cx} {
    global lt
    set yl $lt(yl); set yh $lt(yh)
    set xb [expr {$c0 - 0.43}]
    lt_hpoly $xb [expr {$c0 + 0.23}] $yh; lt_pcv $xb $yh; lt_via $xb $yh
    set u0 $c0
    for {set k 0} {$k < $nu} {incr k} {
        set u4 [expr {$u0 + 1.84}]
        lt_ndiff $u0 $u4; lt_pdiff $u0 $u4
        lt_col $u0 d; lt_col $u4 d
        foreach j {1 3} { sc_column [expr {$u0 + $j * 0.46}] s 0 $lt(wp) }
        set u2 [expr {$u0 + 0.92}]
        sc_column $u2 s $lt(wn) 0
        lt_pdrain $u2 $yh
        foreach j {0 1 2 3} { lt_gate [expr {$u0 + 0.23 + $j * 0.46}] }
        lt_hpoly [expr {$u0 + 0.69}] [expr {$u0 + 1.15}] $yl; lt_pc $u2 $yl; lt_via $u2 $yl
        lt_hli $u0 $u4 $yh
        set xb [expr {$u4 + 0.43}]
        # li pad sideways: lt_pcv's would come within li.3 of I2's first column
        lt_hpoly [expr {$u4 - 0.23}] $xb $yh; lt_pc $xb $yh; lt_via $xb $yh
        if {$k < $nu - 1} {
            set nx [expr {$u4 + 0.86}]
            lt_hpoly $xb [expr {$nx + 0.23}] $yh
            lt_hli $u4 $nx $yl
            set u0 $nx
        }
    }
    lt_hm1 $mx $u2 $yl; lt_via $mx $yl
    lt_hm1 $cx $xb $yh
    # I2
    set s0 [expr {$u4 + 0.66}]
    set sl [expr {$s0 + $nfo * 0.46}]
    lt_ndiff $s0 $sl; lt_pdiff $s0 $sl
    for {set j 0} {$j <= $nfo} {incr j} { lt_col [expr {$s0 + $j * 0.46}] [expr {$j % 2 ? "d" : "s"}] }
    for {set j 0} {$j < $nfo} {incr j} { lt_gate [expr {$s0 + 0.23 + $j * 0.46}] }
    lt_pc $s0 $yl; lt_hpoly $s0 [expr {$sl - 0.23}] $yl
    lt_hli $u4 $s0 $yl
    set d1 [expr {$s0 + 0.46}]
    set dl [expr {$s0 + (($nfo % 2) ? $nfo : $nfo - 1) * 0.46}]
    if {$dl > $d1} { lt_hli $d1 $dl $yh }
    return [list $d1 $sl]
}
