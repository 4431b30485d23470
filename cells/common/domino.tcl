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
            r ndiffc $xa [expr {$ny0 + 0.06}] $xb $nc1
            r locali $xa [expr {$ny0 + 0.06 - 0.08}] $xb [expr {$nc1 + 0.08}]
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
