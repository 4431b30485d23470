# complex.tcl -- Magic procedures for urowlift cells beyond the plain
# inverting chain of stdcell.tcl: stages with a longer gate (delay cells).
# Units: um everywhere, on the row template of stdcell.tcl.

# One inverting stage as sc_stage, but with gate length ln: contact columns
# 0.31 + ln apart (0.07 contact-to-gate on each side, as sc_stage's 0.46 for
# L = 0.15).  Returns the x of its last column.
proc cx_stage {x0 nf wn wp ln {x_out_end ""} {nfn ""}} {
    global row
    set pitch [expr {0.31 + $ln}]
    set h [expr {$ln / 2.0}]
    if {$nfn eq ""} { set nfn $nf }
    set xl [expr {$x0 + $nf * $pitch}]
    set xln [expr {$x0 + $nfn * $pitch}]
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set py1 $row(pdiff_y1)
    set py0 [expr {$py1 - $wp}]
    r ndiff [expr {$x0 - 0.145}] $ny0 [expr {$xln + 0.145}] $ny1
    r pdiff [expr {$x0 - 0.145}] $py0 [expr {$xl + 0.145}] $py1
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x0 + ($i + 0.5) * $pitch}]
        if {$i < $nfn} {
            r poly [expr {$g - $h}] [expr {$ny0 - 0.13}] [expr {$g + $h}] [expr {$py1 + 0.13}]
            r nmoslvt [expr {$g - $h}] $ny0 [expr {$g + $h}] $ny1
        } else {
            r poly [expr {$g - $h}] $row(mid_po_y0) [expr {$g + $h}] [expr {$py1 + 0.13}]
        }
        r pmos [expr {$g - $h}] $py0 [expr {$g + $h}] $py1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i <= $nfn} {
            sc_column [expr {$x0 + $i * $pitch}] [expr {$i % 2 ? "d" : "s"}] $wn $wp
        } else {
            sc_column [expr {$x0 + $i * $pitch}] [expr {$i % 2 ? "dp" : "s"}] 0 $wp
        }
    }
    set glast [expr {$x0 + ($nf - 0.5) * $pitch + $h}]
    r poly [expr {$x0 - 0.165}] $row(mid_po_y0) $glast $row(mid_po_y1)
    r polycont [expr {$x0 - 0.085}] $row(mid_li_y0) [expr {$x0 + 0.085}] $row(mid_li_y1)
    if {$x_out_end eq ""} {
        set x_out_end [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * $pitch + 0.085}]
    }
    r locali [expr {$x0 + $pitch - 0.085}] $row(mid_li_y0) $x_out_end $row(mid_li_y1)
    return $xl
}

# A chain of stages as sc_chain; spec is a list of {nf wn wp nfn ln}.
# Returns {x_in x_out}.
proc cx_chain {nsites spec} {
    global row cellw
    set span 0
    set n [llength $spec]
    foreach st $spec {
        lassign $st nf wn wp nfn ln
        set span [expr {$span + $nf * (0.31 + $ln)}]
    }
    set span [expr {$span + ($n - 1) * 0.56}]
    set x0 [expr {round(($cellw - $span) / 2.0 * 200) / 200.0}]
    if {$x0 < 0.33} { error "cell too narrow for its stages" }
    set xi $x0
    sc_inpad $x0
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $spec $k] nf wn wp nfn ln
        set xnext [expr {$xi + $nf * (0.31 + $ln) + 0.56}]
        if {$k < $n - 1} {
            set xl [cx_stage $xi $nf $wn $wp $ln [expr {$xnext + 0.17}] $nfn]
        } else {
            set xl [cx_stage $xi $nf $wn $wp $ln "" $nfn]
            set xo [expr {$xi + 0.31 + $ln}]
        }
        set xi $xnext
    }
    if {$xl + 0.28 > $cellw} { error "cell too narrow for its stages" }
    return [list $x0 $xo]
}

# ------------------------------------------------------------------ mux core
# One-sided contact columns on the latch family's narrow diffusions (lt_init):
# kind rail (li1 to the rail), loc (contact and its li1 only), or a number y
# (a drain whose li1 runs into the N-P gap to y).
proc cx_ncol {x kind} {
    global row lt
    if {$kind eq "rail"} {
        set c0 [expr {$row(ndiff_y0) + 0.06}]
        set c1 [expr {$lt(ny1) - 0.06}]
        r ndiffc [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
        r locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$c1 + 0.08}]
    } elseif {$kind eq "loc"} {
        # li1 0.08 beyond the contact at both ends (li.5)
        lt_ndrain $x [expr {$lt(ny1) - 0.065}]
    } else {
        lt_ndrain $x $kind
    }
}
proc cx_pcol {x kind} {
    global row lt
    if {$kind eq "rail"} {
        set c0 [expr {$lt(py0) + 0.06}]
        set c1 [expr {$row(pdiff_y1) - 0.06}]
        r pdiffc [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
        r locali [expr {$x - 0.085}] [expr {$c0 - 0.08}] [expr {$x + 0.085}] $row(h)
    } elseif {$kind eq "loc"} {
        lt_pdrain $x [expr {$lt(py0) + 0.06}]
    } else {
        lt_pdrain $x $kind
    }
}

# Inverting 2:1 mux core, Z = !(S ? D1 : D0), as an AOI22 with its own select
# inverter, on lt_init's diffusions (two contact rows yl, yh in the gap).
#   core gates  g0 SB | g1 D0 | g2 D1 | g3 S    (one diffusion, c0..c4)
#   N: c0 VGND | x | c2 Z | y | c4 VGND        (D0.SB and D1.S in series)
#   P: c0 m | c1 VPWR | c2 m | c3 Z | c4 m     ((SB|D0) in series with (D1|S))
#   select inverter after a diffusion break: i0 SB (drain) | gi S | i1 rails
# Z: c2's N drain and c3's P drain joined in li1 along yl (c3 is placed 0.19
# further out so that D1's contact fits at yh between g2 and c3's li1).
# m: met1 over the P row (y = ym).  S: poly along yh from g3 to the inverter's
# gate, its contact at c4.  SB: met1 from the inverter's drain (low N track)
# up to g0's contact at yl.  Returns a dict of x positions:
#   d0 d1 s (pin contacts, row yh) z (c3: Z's li1 runs yl .. P row) i1 (last column)
# xpo: D1's contact this far right of c2 (0.31 at least; a mux puts it on a
# site centre, since D1 is a pin there and the retargeter wants pins on the
# target's tracks).  Pin li1 reaches a site centre for A0 (to g1 + 0.28) and S
# (to c4 + 0.26); Z's jog at yl passes c2 + 0.36.
proc cx_mux_core {c0 {xpo 0.31} {nsel 1}} {
    # pin li1 pads are 0.33 x 0.17 (li.5 0.08 both ways along one axis, li.6 area)
    global row lt
    set yl $lt(yl); set yh $lt(yh)
    set ym 2.225
    set yn 0.5
    set c1 [expr {$c0 + 0.46}]
    set c2 [expr {$c1 + 0.46}]
    set xp [expr {$c2 + $xpo}]
    set c3 [expr {$xp + 0.34}]
    set c4 [expr {$c3 + 0.46}]
    set g0 [expr {$c0 + 0.23}]
    set g1 [expr {$c1 + 0.23}]
    set g2 [expr {$c2 + 0.23}]
    set g3 [expr {$c3 + 0.23}]
    # nsel 2: a second select finger on the left (rail column ia, gate gia)
    set ia [expr {$c4 + 0.56}]
    set i0 [expr {$ia + ($nsel - 1) * 0.46}]
    set gi [expr {$i0 + 0.23}]
    set i1 [expr {$i0 + 0.46}]
    # core diffusion, gates, columns
    lt_ndiff $c0 $c4; lt_pdiff $c0 $c4
    foreach g [list $g0 $g1 $g2 $g3] { lt_gate $g }
    cx_ncol $c0 rail;  cx_pcol $c0 loc
    cx_pcol $c1 rail
    cx_ncol $c2 $yl;   cx_pcol $c2 loc
    cx_pcol $c3 $yl
    cx_ncol $c4 rail;  cx_pcol $c4 loc
    # Z jog
    lt_hli $c2 $c3 $yl
    # m on met1
    foreach c [list $c0 $c2 $c4] { lt_via $c $ym }
    lt_hm1 $c0 $c4 $ym
    # gate contacts: SB on g0 (yl), D0 on g1 (yh), D1 beside g2 with its li1
    # upright (li.5 both ends), 0.04 below yh to keep li.3 to m's contact
    lt_pc $g0 $yl
    lt_pc $g1 $yh
    lt_hli $g1 [expr {$g1 + 0.195}] $yh
    lt_pcv $xp [expr {$yh - 0.04}]
    # select inverter
    lt_ndiff $ia $i1; lt_pdiff $ia $i1
    lt_gate $gi
    lt_col $i0 d; lt_col $i1 s
    if {$nsel == 2} { lt_gate [expr {$ia + 0.23}]; lt_col $ia s }
    # S: poly along yh from g3 to gi, contact at c4
    lt_hpoly $g3 $gi $yh
    lt_pc $c4 $yh
    lt_hli $c4 [expr {$c4 + 0.175}] $yh
    # SB: inverter drain -> g0 on met1 along the low N track
    lt_via $i0 $yn
    lt_via $g0 $yl
    lt_vm1 $g0 $yn $yl
    lt_hm1 $g0 $i0 $yn
    return [dict create d0 $g1 d1 $xp s $c4 z $c3 i1 $i1 c4 $c4 c2 $c2]
}

# Output inverters after cx_mux_core (a mux2 from the inverting core): spec
# is a finger count (one stage of nf x 0.65/1.00) or a list of stages
# {nf wn wp} (an odd number: X = !Z), drawn by sc_stage at full row widths
# after a diffusion break from the select inverter; the first stage's input
# pad at its first column (mid track), each later one fed as in sc_chain.
# Z reaches the first pad on met1: from c3's li1 at y 1.85 (between the P
# row's m track and the core's pin pads) right to the first column, then down.
# Returns the x of the site centre where X's li1 ends (the pin's track).
proc cx_mux_out {p spec} {
    global row
    if {[llength $spec] == 1 && [string is integer $spec]} { set spec [list [list $spec 0.65 1.00]] }
    set o0 [expr {[dict get $p i1] + 0.56}]
    set z [dict get $p z]
    set yz 1.85
    set ymid [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]
    sc_inpad $o0
    set xi $o0
    set n [llength $spec]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $spec $k] nf wn wp
        set xnext [expr {$xi + $nf * 0.46 + 0.56}]
        if {$k < $n - 1} {
            sc_stage $xi $nf $wn $wp [expr {$xnext + 0.17}]
        } else {
            sc_stage $xi $nf $wn $wp
            set o1 [expr {$xi + 0.46}]
        }
        set xi $xnext
    }
    lt_via $z $yz
    lt_hm1 $z $o0 $yz
    lt_vm1 $o0 $ymid $yz
    lt_via $o0 $ymid
    # X's li1 along the mid track on to the next site centre (the pin's track)
    set xl [expr {0.23 + 0.46 * ceil(($o1 - 0.23) / 0.46 - 1e-9)}]
    lt_hli $o1 $xl $ymid
    return $xl
}

# XOR / XNOR: cx_mux_core with S = A and a second input inverter B -> BB to
# the right of the select inverter (sharing its rail column i1).  The B
# inverter's drain j1 joins its N and P contacts on met1 (no li1 in the gap),
# so its gate takes its contact on the gate at yl.  B runs on met1 along yl
# to the core's data gate that wants B, BB on met1 along y 1.85 (over the P
# row, below m's track) to the other.
#   xnor 0: D0 = B (g1), D1 = BB (beside g2): Z = !(A ? !B : B) = XNOR
#   xor  1: D0 = BB, D1 = B:                  Z = !(A ? B : !B) = XOR
# Returns the core's dict plus b (x of B's contact, row yl) and j1.
proc cx_xor_core {c0 xor} {
    global row lt
    set yl $lt(yl); set yh $lt(yh)
    set yn 0.5
    set ybb 1.85
    set p [cx_mux_core $c0]
    set i1 [dict get $p i1]
    set gb [expr {$i1 + 0.23}]
    set j1 [expr {$i1 + 0.46}]
    lt_ndiff $i1 $j1; lt_pdiff $i1 $j1
    lt_gate $gb
    cx_ncol $j1 loc; cx_pcol $j1 loc
    lt_via $j1 $yn; lt_via $j1 $ybb; lt_vm1 $j1 $yn $ybb
    # B's contact on gb at yl; its li1 runs left to the via at i1 - 0.06 (a
    # via on gb would come within met1.2 of j1's met1)
    lt_pc $gb $yl
    set xb [expr {$i1 - 0.06}]
    lt_hli $xb $gb $yl
    lt_via $xb $yl
    set g1 [dict get $p d0]
    set xp [dict get $p d1]
    set yp [expr {$yh - 0.11}]
    if {$xor} { set tb $xp; set tbb $g1 } else { set tb $g1; set tbb $xp }
    # B along yl, up to its data gate's contact
    lt_hm1 $tb $xb $yl
    if {$tb == $g1} {
        lt_vm1 $g1 $yl $yh; lt_via $g1 $yh
    } else {
        lt_vm1 $xp $yl $yp; lt_via $xp $yp
    }
    # BB along ybb, down to the other
    lt_hm1 $tbb $j1 $ybb
    if {$tbb == $g1} {
        lt_vm1 $g1 $yh $ybb; lt_via $g1 $yh
    } else {
        lt_vm1 $xp $yp $ybb; lt_via $xp $yp
    }
    dict set p b $gb
    dict set p j1 $j1
    return $p
}

# Buffered XOR / XNOR (drive 2): B inverter on the left, cx_mux_core, and an
# output inverter of two fingers that shares the select inverter's rail
# column i1 (the core's diffusion widths):
#   js VPWR/VGND | gb B | jd BB | break | core c0..c4 | i0 SB | gi | i1 rails
#   | go Z | ox X | go Z | o2 rails  (output nfets at full row width)
# Both data gates are reached from the left: g1 (D0) by met1 along yh, xp
# (D1) by met1 along y 1.85 and down to its contact.  The B inverter's gate
# takes its contact on gb at yh (not at the cell edge: npc), its li1 runs
# left to B's via at js; the drain jd joins N and P in li1 round that
# contact: arms along yl and 1.85 out to xm = jd + 0.22 and up xm.
#   xor 1 (xor2_2):  D0 = B (yh), D1 = BB (1.85): Z = XNOR, X = !Z = XOR
#   xor 0 (xnor2_2): D0 = BB (yh), D1 = B (up js, 1.85): Z = XOR, Y = XNOR
# Z leaves c3 on met1 along yl (free right of the core now that B and BB
# come from the left) and up to the output gates' contact at o2 (mid track).  X's li1
# runs along yh from ox to the site centre on its left (the pin's track).
# c0 = js + 1.02.  Returns the core's dict plus b (pin B's x, row yh) and
# x (X's pin x, row yh).
proc cx_xor_buf {js xor {wpo ""}} {
    global row lt
    set yl $lt(yl); set yh $lt(yh)
    set ybb 1.85
    set gb [expr {$js + 0.23}]
    set jd [expr {$js + 0.46}]
    set xm [expr {$jd + 0.22}]
    set c0 [expr {$jd + 0.56}]
    # B inverter
    lt_ndiff $js $jd; lt_pdiff $js $jd
    lt_gate $gb
    lt_col $js s
    cx_ncol $jd $yl; cx_pcol $jd loc
    lt_hli $jd $xm $yl; lt_hli $jd $xm $ybb; lt_vli $xm $yl $ybb
    # no li1 notch between jd's P contact li1 and xm (li.3)
    r locali [expr {$jd + 0.085}] [expr {$lt(py0) - 0.025}] [expr {$xm - 0.085}] $ybb
    lt_pc $gb $yh
    lt_hli $js $gb $yh
    lt_via $js $yh
    # core and select inverter
    set p [cx_mux_core $c0 0.31 2]
    set g1 [dict get $p d0]
    set xp [dict get $p d1]
    set yp [expr {$yh - 0.11}]
    set c3 [dict get $p z]
    set i1 [dict get $p i1]
    lt_via $g1 $yh
    lt_via $xp $yp
    lt_vm1 $xp $yp $ybb
    if {$xor} {
        # B along yh to g1; BB from xm along ybb to xp
        lt_hm1 $js $g1 $yh
        lt_via $xm $ybb
        lt_hm1 $xm $xp $ybb
    } else {
        # BB from xm along yh to g1; B up from js and along ybb to xp
        lt_via $xm $yh
        lt_hm1 $xm $g1 $yh
        lt_vm1 $js $yh $ybb
        lt_hm1 $js $xp $ybb
    }
    # output inverter on i1: gates go1 go2, drain ox, rails o2; its nfets at
    # the row's full width (wno), on a diffusion that widens 0.075 right of gi
    # (poly.4), go1 0.015 further right for 0.25 of diffusion beyond it (poly.7).
    # wpo: narrower output pfets (less load on the core's slow rising Z); go1
    # then 0.075 clear of the select inverter's wider P diffusion (poly.4)
    set wno $row(ndiff_maxw)
    if {$wpo eq ""} {
        set wpo $lt(wp)
        set go1 [expr {$i1 + 0.245}]
        set ox [expr {$i1 + 0.46}]
    } else {
        set go1 [expr {$i1 + 0.295}]
        set ox [expr {$i1 + 0.51}]
    }
    set o2 [expr {$ox + 0.46}]
    lt_ndiff $i1 $o2; lt_pdiff $i1 $o2 $wpo
    r ndiff [expr {$i1 - 0.08}] $row(ndiff_y0) [expr {$o2 + 0.145}] [expr {$row(ndiff_y0) + $wno}]
    lt_gate $go1 $wno $wpo; lt_gate [expr {$ox + 0.23}] $wno $wpo
    lt_col $ox d $wno $wpo; lt_col $o2 s $wno $wpo
    # their poly bar on the mid track, its contact at o2
    set ymid [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]
    lt_hpoly $go1 $o2 $ymid
    lt_pc $o2 $ymid
    lt_via $o2 $ymid
    lt_vm1 $o2 $yl $ymid
    # Z: c3 -> o2 on met1 along yl, up to the contact
    lt_via $c3 $yl
    lt_hm1 $c3 $o2 $yl
    # X along yh to the site centre on its left (the pin's track; o2's
    # contact leaves no room on the right)
    set xl [expr {0.23 + 0.46 * floor(($ox - 0.23) / 0.46 + 1e-9)}]
    lt_hli $ox $xl $yh
    dict set p b $js
    dict set p gb $gb
    dict set p x $xl
    dict set p o2 $o2
    return $p
}
