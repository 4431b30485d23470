# domino.tcl -- Magic procedures for the domino OR8 family (urow272).
#
# Floor plan, left to right:
#   PDN strip: one N diffusion, 9 contact columns at 0.48 pitch (not 0.46:
#     the 0.27-wide poly pads of neighbouring gates need poly.2 0.21),
#     even columns = source (VGND, or the foot net), odd columns = dyn,
#     8 gates A0..A7 with their contacts in a row above the strip.
#   dyn runs on a met1 strip at y 0.75..0.98, the foot net (if any) on a
#     met1 strip at y 0.38..0.61; both sit between the VGND rail and the
#     input pads.
#   Clock/keeper block: P row  VPWR | CLK | dyn | X (keeper) | VPWR,
#     N row (footed cells) VGND | CLK | foot under the first two columns.
#   Output inverter, drain (X) on its left so that X reaches the keeper
#     gate on li above the mid track; its gate contact is on the right.
# Units: um.

proc dom_mcon {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Gate with a poly contact in the gap at (x, yc): poly pad 0.27 x 0.33,
# li pad 0.17 x 0.33 (li.6 area).
proc dom_gatepad {x yc} {
    r poly [expr {$x - 0.135}] [expr {$yc - 0.165}] [expr {$x + 0.135}] [expr {$yc + 0.165}]
    r polycont [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    r locali [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$yc + 0.165}]
}

set dom(pitch) 0.48
set dom(pad_y) 1.285
set dom(dyn_y) 0.865
set dom(foot_y) 0.495
set dom(keeper_y) 1.465

# PDN strip: first column at x0, gate width wn, footed: sources on the foot net.
# Returns the x of the last column.
proc dom_pdn {x0 wn footed} {
    global row dom
    set p $dom(pitch)
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set xl [expr {$x0 + 8 * $p}]
    r ndiff [expr {$x0 - 0.145}] $ny0 [expr {$xl + 0.145}] $ny1
    for {set i 0} {$i < 8} {incr i} {
        set g [expr {$x0 + ($i + 0.5) * $p}]
        r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] $dom(pad_y)
        r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] $ny1
        dom_gatepad $g $dom(pad_y)
    }
    for {set i 0} {$i <= 8} {incr i} {
        set x [expr {$x0 + $i * $p}]
        set xa [expr {$x - 0.085}]; set xb [expr {$x + 0.085}]
        set nc1 [expr {$ny1 - 0.06}]
        if {$i % 2} {
            # dyn: contact, li up to the mcon on the dyn strip
            r ndiffc $xa $row(ndrain_c0) $xb $nc1
            r locali $xa [expr {$row(ndrain_c0) - 0.08}] $xb [expr {$dom(dyn_y) + 0.085}]
            dom_mcon $x $dom(dyn_y)
        } elseif {$footed} {
            # contact from ndrain_c0: li keeps li.3 to the VGND rail
            r ndiffc $xa $row(ndrain_c0) $xb $nc1
            r locali $xa [expr {$row(ndrain_c0) - 0.08}] $xb [expr {$nc1 + 0.08}]
            dom_mcon $x $dom(foot_y)
        } else {
            sc_column $x s $wn 0
        }
    }
    return $xl
}

# Internal net name on met1 (not a port): benches probe dyn and foot by name.
proc dom_netlabel {name x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    label $name FreeSans 0.1um 0 0 0 c metal1
}

# Horizontal met1 strip for a net at centre y from x0 to x1 (mcon centres).
# (m1.5: 0.06 beyond the end mcons, 0.03 above and below)
proc dom_strip {x0 x1 y} {
    r metal1 [expr {$x0 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
}

# Clock/keeper block at R0 = x0 (columns R0 R1 R2 0.46 apart).  P: precharge
# (gate CLK) and keeper (gate X) share the dyn column R1, width wp.  Footed
# (wf > 0): the footer nfet (gate CLK) from VGND at R0 to the foot at R1.
# Returns R2.
proc dom_clkblock {x0 wp wf} {
    global row dom
    set r1 [expr {$x0 + 0.46}]
    set r2 [expr {$x0 + 0.92}]
    set g0 [expr {$x0 + 0.23}]
    set g1 [expr {$x0 + 0.69}]
    set py1 $row(pdiff_y1)
    set py0 [expr {$py1 - $wp}]
    set ny0 $row(ndiff_y0)
    r pdiff [expr {$x0 - 0.145}] $py0 [expr {$r2 + 0.145}] $py1
    # CLK gate: P only, or N and P when footed; contact over R0 in the mid track
    set gy0 [expr {$wf > 0 ? $ny0 - 0.13 : $row(mid_po_y0)}]
    r poly [expr {$g0 - 0.075}] $gy0 [expr {$g0 + 0.075}] [expr {$py1 + 0.13}]
    r pmos [expr {$g0 - 0.075}] $py0 [expr {$g0 + 0.075}] $py1
    r poly [expr {$x0 - 0.165}] $row(mid_po_y0) [expr {$g0 + 0.075}] $row(mid_po_y1)
    r polycont [expr {$x0 - 0.085}] $row(mid_li_y0) [expr {$x0 + 0.085}] $row(mid_li_y1)
    sc_inpad $x0
    # keeper gate: P only, contact in the gap above the mid track
    set ky $dom(keeper_y)
    r poly [expr {$g1 - 0.075}] $ky [expr {$g1 + 0.075}] [expr {$py1 + 0.13}]
    r pmos [expr {$g1 - 0.075}] $py0 [expr {$g1 + 0.075}] $py1
    dom_gatepad $g1 $ky
    sc_column $x0 s 0 $wp
    sc_column $r2 s 0 $wp
    # R1: dyn (P contact), mcon and met1 down to the dyn strip
    set pc0 [expr {$py0 + 0.06}]
    r pdiffc [expr {$r1 - 0.085}] $pc0 [expr {$r1 + 0.085}] $row(pdrain_c1)
    r locali [expr {$r1 - 0.085}] [expr {$pc0 - 0.08}] [expr {$r1 + 0.085}] [expr {$row(pdrain_c1) + 0.08}]
    set my [expr {$pc0 + 0.085}]
    dom_mcon $r1 $my
    r metal1 [expr {$r1 - 0.115}] [expr {$dom(dyn_y) - 0.115}] [expr {$r1 + 0.115}] [expr {$my + 0.145}]
    if {$wf > 0} {
        set ny1 [expr {$ny0 + $wf}]
        r ndiff [expr {$x0 - 0.145}] $ny0 [expr {$r1 + 0.145}] $ny1
        r nmoslvt [expr {$g0 - 0.075}] $ny0 [expr {$g0 + 0.075}] $ny1
        sc_column $x0 s $wf 0
        r ndiffc [expr {$r1 - 0.085}] $row(ndrain_c0) [expr {$r1 + 0.085}] [expr {$ny1 - 0.06}]
        r locali [expr {$r1 - 0.085}] [expr {$row(ndrain_c0) - 0.08}] [expr {$r1 + 0.085}] [expr {$ny1 + 0.02}]
        dom_mcon $r1 $dom(foot_y)
    }
    return $r2
}

# Output inverter at xi: drain column X at xi (li N to P), gate, source
# column xs = xi + 0.46 with the gate contact (input dyn) over it in the
# mid track, reached from the dyn strip by met1.  X runs on li left to the
# keeper gate pad at xk (y keeper_y).  Returns xs.
proc dom_inv {xi wn wp xk} {
    global row dom
    set xs [expr {$xi + 0.46}]
    set g [expr {$xi + 0.23}]
    set ny0 $row(ndiff_y0)
    set py1 $row(pdiff_y1)
    r ndiff [expr {$xi - 0.145}] $ny0 [expr {$xs + 0.145}] [expr {$ny0 + $wn}]
    r pdiff [expr {$xi - 0.145}] [expr {$py1 - $wp}] [expr {$xs + 0.145}] $py1
    r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] [expr {$py1 + 0.13}]
    r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] [expr {$ny0 + $wn}]
    r pmos [expr {$g - 0.075}] [expr {$py1 - $wp}] [expr {$g + 0.075}] $py1
    r poly [expr {$g - 0.075}] $row(mid_po_y0) [expr {$xs + 0.165}] $row(mid_po_y1)
    r polycont [expr {$xs - 0.085}] $row(mid_li_y0) [expr {$xs + 0.085}] $row(mid_li_y1)
    sc_inpad $xs
    sc_column $xi d $wn $wp
    sc_column $xs s $wn $wp
    set yc [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]
    dom_mcon $xs $yc
    r metal1 [expr {$xs - 0.115}] [expr {$dom(dyn_y) - 0.115}] [expr {$xs + 0.115}] [expr {$yc + 0.145}]
    set ky $dom(keeper_y)
    r locali [expr {$xk - 0.085}] [expr {$ky - 0.085}] [expr {$xi + 0.085}] [expr {$ky + 0.085}]
    return $xs
}

# A whole conventional OR8 (footless wf = 0, footed wf > 0).
# Ports: A0..A7 CLK VGND VNB VPB VPWR X (idx 1..14).
proc dom_or8_cd {name nsites wpdn wp wf winn winp} {
    global row dom cellw
    sc_begin $name $nsites
    sc_implants
    set x0 0.33
    set c8 [dom_pdn $x0 $wpdn [expr {$wf > 0}]]
    set r0 [expr {$c8 + 0.56}]
    set r2 [dom_clkblock $r0 $wp $wf]
    set xi [expr {$r2 + 0.56}]
    set xs [dom_inv $xi $winn $winp [expr {$r0 + 0.69}]]
    if {$xs + 0.28 > $cellw} { error "cell too narrow" }
    dom_strip [expr {$x0 + $dom(pitch)}] $xs $dom(dyn_y)
    dom_netlabel dyn [expr {$x0 + 2 * $dom(pitch)}] $dom(dyn_y)
    if {$wf > 0} {
        dom_strip $x0 [expr {$r0 + 0.46}] $dom(foot_y)
        dom_netlabel foot [expr {$x0 + $dom(pitch)}] $dom(foot_y)
    }
    for {set i 0} {$i < 8} {incr i} {
        sc_pin A$i [expr {$i + 1}] [expr {$x0 + ($i + 0.5) * $dom(pitch)}] $dom(pad_y) input signal
    }
    sc_pin CLK 9 $r0 1.16 input clock
    sc_rails 10 11 12 13
    sc_pin X 14 $xi 1.16 output signal
    sc_end
}

# ---------------------------------------------------------------------------
# Generic OR8 (every variant of the family): dom_or8 NAME NSITES OPTS, OPTS a
# dict (defaults below).  Left to right:
#   PDN strip (nf fingers per input; nf > 1: pitch 0.46, the fingers of one
#     input joined by a poly bar in the pad row, one pad per input)
#   left slot (optional), gate CLK between C0 and R0:
#     "footer": N only, C0 = foot (conventional footed cell)
#     "clkinv": N and P, C0 = CLKB (clock inverter of the diode-footed cells)
#   clock/keeper block, P row R0 VPWR | MP (CLK) | R1 dyn | MK1 (X) [| MK2
#     (VGND) [| MK3 (VGND)]] | R2 VPWR.  R1 reaches the dyn strip on li (no N
#     under R1), so met1 tracks T4 (X) and T5 (CLKB) can run over the block.
#     MK1's gate pad sits right of R1 at keeper_y; always-on keepers (gate
#     VGND) take their poly down to a contact on the VGND rail.
#   output inverter, nf fingers, drains (X) joined on met1 T4
#   foot block (optional): one N strip, columns G (VGND) F (foot) D (dyn)
#     FG (foot, li up to the contact of the foot-gate poly bar), gates
#     f (foot: diode/mirror) x (X, pad on T4) b (CLKB, pad on T5)
#     c (CLK, pad on T5: footer fingers of a conventional footed cell)
# met1 tracks: T1 foot y 0.495, T2 dyn 0.865, T4 X 1.575, T5 CLKB 2.05.
set dom(t4) 1.575
set dom(t5) 2.05

proc dom_track {x0 x1 y} {
    r metal1 [expr {$x0 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
}

# Gate pad with mcon (a gate reached from a met1 track at y)
proc dom_mpad {x y} {
    dom_gatepad $x $y
    dom_mcon $x $y
    r metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# N contact column on the foot (mcon at foot_y) or dyn (mcon at dyn_y) strip
proc dom_ncol {x wn net} {
    global row dom
    set ny0 $row(ndiff_y0)
    set nc1 [expr {$ny0 + $wn - 0.06}]
    set xa [expr {$x - 0.085}]; set xb [expr {$x + 0.085}]
    if {$net eq "dyn"} {
        r ndiffc $xa $row(ndrain_c0) $xb $nc1
        r locali $xa [expr {$row(ndrain_c0) - 0.08}] $xb [expr {max($nc1 + 0.08, $dom(dyn_y) + 0.085)}]
        dom_mcon $x $dom(dyn_y)
    } else {
        r ndiffc $xa $row(ndrain_c0) $xb $nc1
        r locali $xa [expr {$row(ndrain_c0) - 0.08}] $xb [expr {max($nc1 + 0.08, $dom(foot_y) + 0.085)}]
        dom_mcon $x $dom(foot_y)
    }
}

# PDN strip with nf fingers per input.  Returns {x_last pad_x0 .. pad_x7}.
proc dom_pdn_nf {x0 nf wn footed} {
    global row dom
    if {$nf == 1} {
        set xl [dom_pdn $x0 $wn $footed]
        set pads {}
        for {set i 0} {$i < 8} {incr i} { lappend pads [expr {$x0 + ($i + 0.5) * $dom(pitch)}] }
        return [concat $xl $pads]
    }
    set p 0.46
    set ng [expr {8 * $nf}]
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set xl [expr {$x0 + $ng * $p}]
    set py $dom(pad_y)
    r ndiff [expr {$x0 - 0.145}] $ny0 [expr {$xl + 0.145}] $ny1
    set pads {}
    for {set i 0} {$i < 8} {incr i} {
        set ga [expr {$x0 + ($i * $nf + 0.5) * $p}]
        set gb [expr {$x0 + (($i + 1) * $nf - 0.5) * $p}]
        for {set j 0} {$j < $nf} {incr j} {
            set g [expr {$ga + $j * $p}]
            r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] $py
            r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] $ny1
        }
        r poly [expr {$ga - 0.075}] [expr {$py - 0.165}] [expr {$gb + 0.075}] [expr {$py + 0.165}]
        set xc [expr {($ga + $gb) / 2.0}]
        dom_gatepad $xc $py
        lappend pads $xc
    }
    for {set i 0} {$i <= $ng} {incr i} {
        set x [expr {$x0 + $i * $p}]
        if {$i % 2} {
            dom_ncol $x $wn dyn
        } elseif {$footed} {
            dom_ncol $x $wn foot
        } else {
            sc_column $x s $wn 0
        }
    }
    return [concat $xl $pads]
}

# Clock/keeper block (see above).  Returns {c0 r0 r2 xk} (c0 = "" without a
# left slot; xk = x of MK1's gate pad).
proc dom_clk2 {r0 wp left wl keepers {wk ""} {mpx 0} {kl 0.15}} {
    if {$wk eq ""} { set wk $wp }
    # kl: MK1's gate length (a longer keeper is weaker at the same width: the
    # evaluate must win the DC fight with a slow input, docs/domino.md)
    set hl [expr {$kl / 2.0}]
    global row dom
    set ny0 $row(ndiff_y0)
    set py1 $row(pdiff_y1)
    set py0 [expr {$py1 - $wp}]
    set r1 [expr {$r0 + 0.46}]
    set g0 [expr {$r0 + 0.23}]
    # MK1 0.25 from R1: room for the diffusion step (poly.4, poly.7)
    set g1 [expr {$r1 + 0.175 + $hl}]
    set dk [expr {$kl - 0.15}]
    set gk {}
    if {$keepers >= 2} { lappend gk [expr {$r1 + 0.25 + $dk + 0.55}] }
    if {$keepers >= 3} { lappend gk [expr {$r1 + 0.25 + $dk + 0.91}] }
    set r2 [expr {[llength $gk] ? [lindex $gk end] + 0.23 : $g1 + $hl + 0.155}]
    set c0 ""
    set xp0 [expr {$r0 - 0.145}]
    if {$mpx > 0} {
        # mpx more precharge fingers (P only, gate CLK) left of R0, columns
        # alternately dyn (li down to the dyn strip) and VPWR; with "clkinv"
        # the clock inverter shares the leftmost VPWR column (mpx even)
        for {set k 1} {$k <= $mpx} {incr k} {
            set xc [expr {$r0 - 0.46 * $k}]
            set gx [expr {$xc + 0.23}]
            r poly [expr {$gx - 0.075}] $row(mid_po_y0) [expr {$gx + 0.075}] [expr {$py1 + 0.13}]
            r pmos [expr {$gx - 0.075}] $py0 [expr {$gx + 0.075}] $py1
            if {$k % 2} {
                set cc0 [expr {$py0 + 0.06}]
                r pdiffc [expr {$xc - 0.085}] $cc0 [expr {$xc + 0.085}] $row(pdrain_c1)
                r locali [expr {$xc - 0.085}] [expr {$dom(dyn_y) - 0.085}] [expr {$xc + 0.085}] [expr {$row(pdrain_c1) + 0.08}]
                dom_mcon $xc $dom(dyn_y)
            } elseif {$k < $mpx || $left ne "clkinv"} {
                sc_column $xc s 0 $wp
            }
        }
        set xv [expr {$r0 - 0.46 * $mpx}]
        if {$left eq "clkinv"} {
            if {$mpx % 2} { error "mpx with clkinv must be even" }
            set c0 [expr {$xv - 0.46}]
            set gl [expr {$c0 + 0.23}]
            r ndiff [expr {$c0 - 0.145}] $ny0 [expr {$xv + 0.145}] [expr {$ny0 + $wl}]
            r nmoslvt [expr {$gl - 0.075}] $ny0 [expr {$gl + 0.075}] [expr {$ny0 + $wl}]
            r poly [expr {$gl - 0.075}] [expr {$ny0 - 0.13}] [expr {$gl + 0.075}] [expr {$py1 + 0.13}]
            r pmos [expr {$gl - 0.075}] $py0 [expr {$gl + 0.075}] $py1
            sc_column $c0 d $wl $wp
            dom_mcon $c0 $dom(t5)
            sc_column $xv s $wl $wp
        } elseif {$left eq ""} {
            set c0 $xv
            set gl [expr {$xv + 0.23}]
        } else {
            error "mpx needs left \"\" or clkinv"
        }
        set xp0 [expr {$c0 - 0.145}]
        set bar0 [expr {$gl - 0.075}]
        sc_column $r0 s 0 $wp
    } elseif {$left eq "mp2"} {
        # second precharge finger (P only, gate CLK), drain C0 = dyn, li down
        # to the dyn strip like R1: keeps the precharge ahead of a wide
        # footless PDN when an input rises before CLK does
        set c0 [expr {$r0 - 0.46}]
        set gl [expr {$c0 + 0.23}]
        set xp0 [expr {$c0 - 0.145}]
        r poly [expr {$gl - 0.075}] $row(mid_po_y0) [expr {$gl + 0.075}] [expr {$py1 + 0.13}]
        r pmos [expr {$gl - 0.075}] $py0 [expr {$gl + 0.075}] $py1
        set cc0 [expr {$py0 + 0.06}]
        r pdiffc [expr {$c0 - 0.085}] $cc0 [expr {$c0 + 0.085}] $row(pdrain_c1)
        r locali [expr {$c0 - 0.085}] [expr {$dom(dyn_y) - 0.085}] [expr {$c0 + 0.085}] [expr {$row(pdrain_c1) + 0.08}]
        dom_mcon $c0 $dom(dyn_y)
        set bar0 [expr {$gl - 0.075}]
        sc_column $r0 s 0 $wp
    } elseif {$left ne ""} {
        set c0 [expr {$r0 - 0.46}]
        set gl [expr {$c0 + 0.23}]
        r ndiff [expr {$c0 - 0.145}] $ny0 [expr {$r0 + 0.145}] [expr {$ny0 + $wl}]
        r nmoslvt [expr {$gl - 0.075}] $ny0 [expr {$gl + 0.075}] [expr {$ny0 + $wl}]
        if {$left eq "clkinv"} {
            set xp0 [expr {$c0 - 0.145}]
            r poly [expr {$gl - 0.075}] [expr {$ny0 - 0.13}] [expr {$gl + 0.075}] [expr {$py1 + 0.13}]
            r pmos [expr {$gl - 0.075}] $py0 [expr {$gl + 0.075}] $py1
            sc_column $c0 d $wl $wp
            dom_mcon $c0 $dom(t5)
        } else {
            r poly [expr {$gl - 0.075}] [expr {$ny0 - 0.13}] [expr {$gl + 0.075}] $row(mid_po_y1)
            dom_ncol $c0 $wl foot
        }
        set bar0 [expr {$gl - 0.075}]
        sc_column $r0 s $wl $wp
    } else {
        set bar0 [expr {$r0 - 0.165}]
        sc_column $r0 s 0 $wp
    }
    # precharge (and clock inverter) wp wide, keepers wk wide: the step is
    # 0.25 right of MP's gate (poly.7) and short of MK1's gate
    set xs [expr {$r1 + 0.1}]
    r pdiff $xp0 $py0 $xs $py1
    set pk0 [expr {$py1 - $wk}]
    r pdiff $xs $pk0 [expr {$r2 + 0.145}] $py1
    # precharge MP, CLK contact over R0 in the mid track
    r poly [expr {$g0 - 0.075}] $row(mid_po_y0) [expr {$g0 + 0.075}] [expr {$py1 + 0.13}]
    r pmos [expr {$g0 - 0.075}] $py0 [expr {$g0 + 0.075}] $py1
    r poly $bar0 $row(mid_po_y0) [expr {$g0 + 0.075}] $row(mid_po_y1)
    r polycont [expr {$r0 - 0.085}] $row(mid_li_y0) [expr {$r0 + 0.085}] $row(mid_li_y1)
    sc_inpad $r0
    # R1: dyn, li down to the dyn strip
    set pc0 [expr {max($py0, $pk0) + 0.06}]
    r pdiffc [expr {$r1 - 0.085}] $pc0 [expr {$r1 + 0.085}] $row(pdrain_c1)
    r locali [expr {$r1 - 0.085}] [expr {$dom(dyn_y) - 0.085}] [expr {$r1 + 0.085}] [expr {$row(pdrain_c1) + 0.08}]
    dom_mcon $r1 $dom(dyn_y)
    # MK1 (gate X), pad right of R1
    set ky $dom(keeper_y)
    set xk [expr {$r1 + 0.36}]
    r poly [expr {$g1 - $hl}] $ky [expr {$g1 + $hl}] [expr {$py1 + 0.13}]
    r pmos [expr {$g1 - $hl}] $pk0 [expr {$g1 + $hl}] $py1
    dom_gatepad $xk $ky
    # always-on keepers: gate to VGND through a contact on the rail
    if {[llength $gk]} {
        set yg 0.36
        foreach g $gk {
            r poly [expr {$g - 0.075}] [expr {$yg - 0.165}] [expr {$g + 0.075}] [expr {$py1 + 0.13}]
            r pmos [expr {$g - 0.075}] $pk0 [expr {$g + 0.075}] $py1
        }
        set ga [lindex $gk 0]; set gb [lindex $gk end]
        set xg [expr {($ga + $gb) / 2.0}]
        r poly [expr {min($ga - 0.075, $xg - 0.135)}] [expr {$yg - 0.165}] [expr {max($gb + 0.075, $xg + 0.135)}] [expr {$yg + 0.165}]
        r polycont [expr {$xg - 0.085}] [expr {$yg - 0.085}] [expr {$xg + 0.085}] [expr {$yg + 0.085}]
        r locali [expr {$xg - 0.085}] 0 [expr {$xg + 0.085}] [expr {$yg + 0.165}]
    }
    sc_column $r2 s 0 $wk
    return [list $c0 $r0 $r2 $xk]
}

# Output inverter, nf fingers from xi (drain X at xi); input contact over the
# first source column, reached from the dyn strip; drains on met1 T4; X on li
# at keeper_y from MK1's pad xk to xi.  Returns the last column.
proc dom_inv_nf {xi nf wn wp xk {nn ""}} {
    global row dom
    # nn < nf: only the first nn fingers have an nfet (the rest are P only), which
    # raises the switching threshold: X rises while dyn is still high
    if {$nn eq ""} { set nn $nf }
    set xl [expr {$xi + $nf * 0.46}]
    set xn [expr {$xi + $nn * 0.46}]
    set ny0 $row(ndiff_y0)
    set py1 $row(pdiff_y1)
    r ndiff [expr {$xi - 0.145}] $ny0 [expr {$xn + 0.145}] [expr {$ny0 + $wn}]
    r pdiff [expr {$xi - 0.145}] [expr {$py1 - $wp}] [expr {$xl + 0.145}] $py1
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$xi + ($k + 0.5) * 0.46}]
        if {$k < $nn} {
            r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] [expr {$py1 + 0.13}]
            r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] [expr {$ny0 + $wn}]
        } else {
            r poly [expr {$g - 0.075}] $row(mid_po_y0) [expr {$g + 0.075}] [expr {$py1 + 0.13}]
        }
        r pmos [expr {$g - 0.075}] [expr {$py1 - $wp}] [expr {$g + 0.075}] $py1
    }
    set xs [expr {$xi + 0.46}]
    set glast [expr {$xi + ($nf - 0.5) * 0.46}]
    r poly [expr {$xi + 0.155}] $row(mid_po_y0) [expr {max($glast + 0.075, $xs + 0.165)}] $row(mid_po_y1)
    r polycont [expr {$xs - 0.085}] $row(mid_li_y0) [expr {$xs + 0.085}] $row(mid_li_y1)
    sc_inpad $xs
    set yc [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]
    dom_mcon $xs $yc
    r metal1 [expr {$xs - 0.115}] [expr {$dom(dyn_y) - 0.115}] [expr {$xs + 0.115}] [expr {$yc + 0.145}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xi + $k * 0.46}]
        set wnk [expr {$k <= $nn ? $wn : 0}]
        if {$k % 2} {
            sc_column $x s $wnk $wp
        } else {
            sc_column $x d $wnk $wp
            if {$nf > 1} { dom_mcon $x $dom(t4) }
        }
    }
    set ky $dom(keeper_y)
    r locali [expr {$xk - 0.085}] [expr {$ky - 0.085}] [expr {$xi + 0.085}] [expr {$ky + 0.085}]
    return $xl
}

# Foot block: one N strip from x0, columns and gates as token lists (see
# above).  Returns {x_last x_of_x_pad x_of_b_pad x_last_D x_last_F}.
proc dom_fblock {x0 wn cols gates} {
    global row dom
    set dom(fb_clk) 0
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set n [llength $gates]
    set xl [expr {$x0 + $n * 0.46}]
    r ndiff [expr {$x0 - 0.145}] $ny0 [expr {$xl + 0.145}] $ny1
    set fg {}
    set xx ""; set xb ""; set xd ""; set xf ""
    for {set k 0} {$k < $n} {incr k} {
        set g [expr {$x0 + ($k + 0.5) * 0.46}]
        set t [lindex $gates $k]
        r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] $ny1
        switch $t {
            f { r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] $row(mid_po_y1); lappend fg $g }
            x { r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] $dom(t4); dom_mpad $g $dom(t4); set xx $g }
            b { r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] $dom(t5); dom_mpad $g $dom(t5); set xb $g }
            c {
                # footer fingers: one poly bar at T5 joins them (pads 0.46 apart break poly.2), one pad
                r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] [expr {$dom(t5) + 0.165}]
                if {!$dom(fb_clk)} { dom_mpad $g $dom(t5); set xb $g; set dom(fb_clk) 1 }
                set cx1 $g
            }
        }
    }
    if {$dom(fb_clk)} {
        r poly [expr {$xb - 0.075}] [expr {$dom(t5) - 0.165}] [expr {$cx1 + 0.075}] [expr {$dom(t5) + 0.165}]
    }
    if {[llength $fg]} {
        set bx0 [expr {[lindex $fg 0] - 0.075}]
        set bx1 [expr {[lindex $fg end] + 0.075}]
    }
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x0 + $k * 0.46}]
        switch [lindex $cols $k] {
            G { sc_column $x s $wn 0 }
            D { dom_ncol $x $wn dyn; set xd $x }
            F { dom_ncol $x $wn foot; set xf $x }
            FG {
                dom_ncol $x $wn foot; set xf $x
                r locali [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] $row(mid_li_y1)
                r polycont [expr {$x - 0.085}] $row(mid_li_y0) [expr {$x + 0.085}] $row(mid_li_y1)
                sc_inpad $x
                set bx0 [expr {min($bx0, $x - 0.165)}]
                set bx1 [expr {max($bx1, $x + 0.165)}]
            }
        }
    }
    if {[llength $fg]} { r poly $bx0 $row(mid_po_y0) $bx1 $row(mid_po_y1) }
    return [list $xl $xx $xb $xd $xf]
}

# AND-OR pull-down (X = P0.P1 + ... over four terms, footed): one N strip of
# two-high stacks at the 0.48 pitch, nu units per term, a unit being
#   foot | P1 | n | P0 | dyn | P0 | n | P1 | foot
# (columns F, n, D, n, F; n = the stack's own node, not contacted), units and
# terms sharing their foot columns.  Each gate has its own pad on the pad row;
# a term's P0 pads are joined on li above them (y 1.66..1.84, the free P
# region over the strip), its P1 pads by met1 on the pad row.  Returns
# {x_last pad(P0 of term 0) pad(P1 of term 0) ...}.
proc dom_pdn_ao {x0 nu wn} {
    global row dom
    set p $dom(pitch)
    set py $dom(pad_y)
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set ng [expr {16 * $nu}]
    set xl [expr {$x0 + $ng * $p}]
    r ndiff [expr {$x0 - 0.145}] $ny0 [expr {$xl + 0.145}] $ny1
    set pads {}
    for {set t 0} {$t < 4} {incr t} {
        set g0s {}; set g1s {}
        for {set j [expr {4 * $nu * $t}]} {$j < 4 * $nu * ($t + 1)} {incr j} {
            set g [expr {$x0 + ($j + 0.5) * $p}]
            r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] $py
            r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] $ny1
            dom_gatepad $g $py
            if {$j % 4 == 1 || $j % 4 == 2} { lappend g0s $g } else { lappend g1s $g }
        }
        foreach g $g0s { r locali [expr {$g - 0.085}] $py [expr {$g + 0.085}] 1.84 }
        r locali [expr {[lindex $g0s 0] - 0.085}] 1.66 [expr {[lindex $g0s end] + 0.085}] 1.84
        foreach g $g1s { dom_mcon $g $py }
        dom_strip [lindex $g1s 0] [lindex $g1s end] $py
        lappend pads [lindex $g0s 0] [lindex $g1s 0]
    }
    for {set k 0} {$k <= $ng} {incr k} {
        set x [expr {$x0 + $k * $p}]
        switch [expr {$k % 4}] {
            0 { dom_ncol $x $wn foot }
            2 { dom_ncol $x $wn dyn }
        }
    }
    return [concat $xl $pads]
}

proc dom_opt {o key def} {
    if {[dict exists $o $key]} { return [dict get $o $key] }
    return $def
}

# A whole OR8.  Ports: A0..A7 CLK VGND VNB VPB VPWR X (idx 1..14).
proc dom_or8 {name nsites o} {
    global row dom cellw
    set nf [dom_opt $o pdn_nf 1]
    set wpdn [dom_opt $o wpdn 0.42]
    set footed [dom_opt $o footed 0]
    set left [dom_opt $o left ""]
    set wl [dom_opt $o wl 0.42]
    set wp [dom_opt $o wp 0.42]
    set wk [dom_opt $o wk $wp]
    set keepers [dom_opt $o keepers 1]
    set inf [dom_opt $o inv_nf 1]
    # inv_nn: fingers of the output inverter with an nfet (default all)
    set winn [dom_opt $o winn 0.42]
    set winp [dom_opt $o winp 0.42]
    set fb [dom_opt $o fblock {}]
    sc_begin $name $nsites
    sc_implants
    set x0 0.33
    # ao NU: the AND-OR pull-down (dom_pdn_ao), NU units per term; pins: the input names
    set ao [dom_opt $o ao 0]
    set pins [dom_opt $o pins {A0 A1 A2 A3 A4 A5 A6 A7}]
    if {$ao} {
        set pd [dom_pdn_ao $x0 $ao $wpdn]
    } else {
        set pd [dom_pdn_nf $x0 $nf $wpdn $footed]
    }
    set cl [lindex $pd 0]
    set pads [lrange $pd 1 end]
    # mpx: extra precharge fingers left of R0 (dom_clk2)
    set mpx [dom_opt $o mpx 0]
    set r0 [expr {$cl + 0.56 + ($left ne "" ? 0.46 : 0) + 0.46 * $mpx}]
    lassign [dom_clk2 $r0 $wp $left $wl $keepers $wk $mpx [dom_opt $o kl 0.15]] c0 r0 r2 xk
    set xi [expr {$r2 + 0.56}]
    set xe [dom_inv_nf $xi $inf $winn $winp $xk [dom_opt $o inv_nn $inf]]
    set dyn1 [expr {$xi + 0.46}]
    set foot1 [expr {$left eq "footer" ? $c0 : $cl}]
    set t4end [expr {$xi + 2 * (($inf) / 2) * 0.46}]
    if {[llength $fb]} {
        lassign $fb fwn fcols fgates
        lassign [dom_fblock [expr {$xe + 0.56}] $fwn $fcols $fgates] xe xx xb xd xf
        if {$xd ne ""} { set dyn1 [expr {max($dyn1, $xd)}] }
        if {$xf ne ""} { set foot1 [expr {max($foot1, $xf)}] }
        if {$xx ne ""} { set t4end $xx }
        if {$xb ne "" && $dom(fb_clk)} {
            # footer fingers (gate CLK) in the foot block: CLK from its pin at
            # R0 up on met1 to T5 (T5 is CLKB in the cells with a clock inverter)
            if {$left eq "clkinv"} { error "gate c needs T5: not with clkinv" }
            # the CLK pin's li goes up from the mid track to an mcon clear of the
            # dyn strip (m1.2); VPWR's li above starts at the P contact
            set yc [expr {$row(mid_li_y1) + 0.09}]
            r locali [expr {$r0 - 0.085}] $row(mid_li_y0) [expr {$r0 + 0.085}] [expr {$yc + 0.085}]
            dom_mcon $r0 $yc
            r metal1 [expr {$r0 - 0.115}] [expr {$yc - 0.145}] [expr {$r0 + 0.115}] [expr {$dom(t5) + 0.115}]
            dom_track $r0 $xb $dom(t5)
        } elseif {$xb ne ""} { dom_track $c0 $xb $dom(t5) }
    }
    if {$xe + 0.28 > $cellw} { error "cell too narrow: needs [expr {$xe + 0.28}]" }
    # drains and the foot block's X gate on T4 (one drain alone: no track)
    if {$t4end > $xi} {
        if {$inf == 1} { dom_mcon $xi $dom(t4) }
        dom_track $xi $t4end $dom(t4)
    }
    set p1 [expr {$nf == 1 || $ao ? $dom(pitch) : 0.46}]
    dom_strip [expr {$x0 + ($ao ? 2 : 1) * $p1}] $dyn1 $dom(dyn_y)
    dom_netlabel dyn [expr {$x0 + 2 * $p1 + ($nf == 1 || $ao ? 0 : 0.46)}] $dom(dyn_y)
    if {$footed || $left eq "footer"} {
        dom_strip $x0 $foot1 $dom(foot_y)
        dom_netlabel foot [expr {$x0 + $p1}] $dom(foot_y)
    }
    for {set i 0} {$i < 8} {incr i} {
        sc_pin [lindex $pins $i] [expr {$i + 1}] [lindex $pads $i] $dom(pad_y) input signal
    }
    sc_pin CLK 9 $r0 1.16 input clock
    sc_rails 10 11 12 13
    sc_pin X 14 $xi 1.16 output signal
    sc_end
}
