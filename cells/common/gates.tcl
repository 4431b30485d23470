# gates.tcl -- static-CMOS gates (NAND, NOR, AOI, OAI and their AND/OR forms)
# drawn from their pull-down network on the row template (array "row").
#
# Interface
# ---------
#   sg_cell NAME PORTS STAGES
#     NAME    the cell (urow272__a21oi_1)
#     PORTS   signal ports in schematic order, e.g. {A1 A2 B1 VGND VNB VPB VPWR Y}
#             (the rails take their places from this list; index = position + 1)
#     STAGES  left to right, each one of
#       {gate OUT PDN F WN WP}  one series/parallel gate: PDN is its pull-down
#               network from OUT (first) to VGND (last) as a nested list:
#               {s X Y ...} series (X next to OUT), {p X Y ...} parallel, a
#               leaf is an input name.  The pull-up is the dual (s <-> p; a
#               series group of it in reverse order, its last element next to
#               OUT, as the device next to OUT in the pull-down is the one
#               next to its rail).  F fingers per device
#               (parallel copies), WN/WP the width of every nfet/pfet finger.
#       {inv OUT IN NF WN WP ?NFN?}  an inverting stage (sc_stage of stdcell.tcl)
#     A stage's OUT may be the next stage's input: a gate feeds a following
#     inverter through the mid li1 track from its output column (drawn at
#     its right end); an inverter feeds the following gate's input (drawn as
#     that gate's first finger) the same way.
#   The cell is made as narrow as its stages allow (whole sites, content
#   centred).  sg_devices gives the devices of a network (the schematic
#   generator cells/gen_gates.py derives the same list).
#
# Floor plan of a gate stage
# --------------------------
#   Gates (poly, nfet_01v8_lvt below, pfet_01v8 above) 0.48 apart; between
#   them and at both ends a contact column carrying one net on the N side and
#   one on the P side.  The input order is a common Euler trail of the N and
#   the P graph (no diffusion break), found by search.  Every gate has its
#   poly contact and li1 pad in the N-P gap at its own x (that is why the
#   pitch is 0.48: two 0.27 poly pads need poly.2); contact strips stop 0.17
#   below/above the pads.  The output crosses the gap on li1 in an end column
#   0.39 from its gate (li.3 to the pad, which widens by 0.05 towards it); nets joining more columns run on
#   met1 tracks: NL above VGND, PL at the bottom of the P contacts, PH below
#   VPWR, with mcon on the columns' li1 (and, for an input whose fingers are
#   apart, MID over the pads).  The choice of trail, end widths and tracks is
#   the narrowest one whose met1 keeps m1.2 between nets and off the input
#   pads (so a router can land on every pin).
#
# Units: um.

set sg(pitch) 0.48
set sg(end) 0.24
# an end column whose li1 (or met1) crosses the gap: li.3 (m1.2) from the
# pad, plus sg(xshift) by which that pad widens towards it
set sg(wide) 0.39
set sg(xshift) 0.05
# a pad beyond the end finger of a run of fingers of one input
set sg(pshift) 0.10
set sg(dext) 0.125
set sg(m1s) 0.14
# output li1 beyond its column towards the cell edge (li.3/2 from the edge)
set sg(oslack) 0.09
set sg(xshift) 0.05

proc sg_g {v} { return [expr {round($v * 200.0) / 200.0}] }

# ---------------------------------------------------------------- networks

proc sg_leaf {t} { return [expr {[llength $t] == 1}] }

proc sg_dual {t} {
    if {[sg_leaf $t]} { return $t }
    set kids {}
    foreach c [lrange $t 1 end] { lappend kids [sg_dual $c] }
    # a series group of the pull-up runs from the rail: reversed
    if {[lindex $t 0] eq "p"} { set kids [lreverse $kids] }
    return [concat [list [expr {[lindex $t 0] eq "s" ? "p" : "s"}]] $kids]
}

# Devices of network t between nodes a (output side) and b: list of {input na nb}.
# Internal nodes are named <pfx>1, <pfx>2, ... in depth-first order.
proc sg_devices {t a b pfx} {
    global sg_cnt
    if {![info exists sg_cnt($pfx)]} { set sg_cnt($pfx) 0 }
    if {[sg_leaf $t]} { return [list [list $t $a $b]] }
    set kids [lrange $t 1 end]
    set out {}
    if {[lindex $t 0] eq "p"} {
        foreach k $kids { set out [concat $out [sg_devices $k $a $b $pfx]] }
    } else {
        set n [llength $kids]
        set prev $a
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $n - 1} {
                set nxt $b
            } else {
                incr sg_cnt($pfx)
                set nxt $pfx$sg_cnt($pfx)
            }
            set out [concat $out [sg_devices [lindex $kids $i] $prev $nxt $pfx]]
            set prev $nxt
        }
    }
    return $out
}

# ---------------------------------------------------------------- trails

# Depth-first search for common Euler trails of the N and P device lists
# (index-paired).  Collects {order colsN colsP}; order = list of device indices.
proc sg_trails {devN devP first limit} {
    global sg_found sg_seen
    set sg_found {}
    array unset sg_seen
    set n [llength $devN]
    for {set i 0} {$i < $n} {incr i} {
        if {$first ne "" && [lindex $devN $i 0] ne $first} continue
        lassign [lindex $devN $i] _ a b
        lassign [lindex $devP $i] _ c d
        foreach {n0 n1} [list $a $b $b $a] {
            foreach {p0 p1} [list $c $d $d $c] {
                sg_dfs $devN $devP [list $i] [list $n0 $n1] [list $p0 $p1] $limit
                if {[llength $sg_found] >= $limit} { return $sg_found }
            }
        }
    }
    return $sg_found
}

proc sg_dfs {devN devP order cN cP limit} {
    global sg_found sg_seen
    if {[llength $sg_found] >= $limit} return
    set n [llength $devN]
    if {[llength $order] == $n} {
        set ins {}
        foreach i $order { lappend ins [lindex $devN $i 0] }
        set key "$ins|$cN|$cP"
        if {![info exists sg_seen($key)]} {
            set sg_seen($key) 1
            lappend sg_found [list $order $cN $cP]
        }
        return
    }
    set lastN [lindex $cN end]
    set lastP [lindex $cP end]
    set tried {}
    for {set i 0} {$i < $n} {incr i} {
        if {[lsearch -exact $order $i] >= 0} continue
        lassign [lindex $devN $i] in a b
        lassign [lindex $devP $i] _ c d
        # fingers of one input with the same nodes are interchangeable
        set sig "$in $a $b $c $d"
        if {[lsearch -exact $tried $sig] >= 0} continue
        lappend tried $sig
        if {$a eq $lastN} { set nn $b } elseif {$b eq $lastN} { set nn $a } else continue
        if {$c eq $lastP} { set pn $d } elseif {$d eq $lastP} { set pn $c } else continue
        sg_dfs $devN $devP [concat $order $i] [concat $cN [list $nn]] [concat $cP [list $pn]] $limit
    }
}

# ---------------------------------------------------------------- geometry

# y ranges of the contact strips and their li1 (urow272 numbers in comments)
proc sg_ygeom {wn wp} {
    global row
    set g(ny0) $row(ndiff_y0)
    set g(ny1) [expr {$row(ndiff_y0) + $wn}]
    set g(py1) $row(pdiff_y1)
    set g(py0) [expr {$row(pdiff_y1) - $wp}]
    # gate pads in the gap: li1 and poly 0.08 above/below the contact (li.5, licon.8a)
    set g(pad0) [expr {$row(mid_li_y0) - 0.08}]
    set g(pad1) [expr {$row(mid_li_y1) + 0.08}]
    # contact strips keep their li1 li.3 (0.17) from the pads
    set g(ncmax) [expr {$g(pad0) - 0.17 - 0.08}]
    set g(pcmin) [expr {$g(pad1) + 0.17 + 0.08}]
    set g(nc0s) [expr {$g(ny0) + 0.06}]
    set g(nc0d) [expr {max($g(ny0) + 0.06, $row(ndrain_c0))}]
    set g(nc1) [expr {min($g(ny1) - 0.06, $g(ncmax))}]
    set g(nc1x) [expr {$g(ny1) - 0.06}]
    set g(pc1s) [expr {$g(py1) - 0.06}]
    set g(pc1d) [expr {min($g(py1) - 0.06, $row(pdrain_c1))}]
    set g(pc0) [expr {max($g(py0) + 0.06, $g(pcmin))}]
    set g(pc0x) [expr {$g(py0) + 0.06}]
    # met1 tracks: mcon bottom y
    set g(t,NL) [expr {$row(rail_m1) + 0.14 + 0.03}]
    set g(t,MID) $row(mid_li_y0)
    set g(t,PL) [expr {$g(pc0) - 0.08}]
    set g(t,PH) [expr {$row(h) - $row(rail_m1) - 0.14 - 0.03 - 0.17}]
    return [array get g]
}

proc sg_israil {net} { return [expr {$net eq "VGND" || $net eq "VPWR"}] }

# Plan one gate stage: returns a dict with the chosen trail, end widths,
# gate and column x (relative to column 0 = 0) and met1 routes.
proc sg_plan {out pdn f wn wp first outright {egap 0.0}} {
    global sg sg_pcache
    set key [list $out $pdn $f $wn $wp $first $outright $sg(wide) $sg(xshift) $egap]
    if {![info exists sg_pcache($key)]} {
        set sg_pcache($key) [sg_plan1 $out $pdn $f $wn $wp $first $outright $egap]
    }
    return $sg_pcache($key)
}

# outright: the output feeds the next stage's input pad (an sc_stage at
# 0.54 + egap right of the last column): through the mid li1 track from an
# output column at the right end, or on met1.
proc sg_plan1 {out pdn f wn wp first outright egap} {
    global sg sg_cnt
    array unset sg_cnt
    set dn [sg_devices $pdn $out VGND m]
    set dp [sg_devices [sg_dual $pdn] $out VPWR n]
    # pair each input's nfet with its pfet (the dual's order differs)
    foreach b $dp { set pdev([lindex $b 0]) $b }
    set devN {}; set devP {}
    foreach a $dn {
        for {set k 0} {$k < $f} {incr k} { lappend devN $a; lappend devP $pdev([lindex $a 0]) }
    }
    array set g [sg_ygeom $wn $wp]
    set trails [sg_trails $devN $devP $first 200]
    if {![llength $trails]} { error "no common Euler trail for $pdn (first $first)" }
    # narrowest first (wide ends cost width), then li1 for the output, then
    # least met1; li1 crossings inside with met1 on to the next stage last
    set best ""
    foreach modes [expr {$outright ? {{li none} {limet}} : {{li none}}}] {
    if {$best ne ""} break
    foreach {wl wr} {0 0 1 0 0 1 1 1} {
        set best ""; set bestcost 1e9
        foreach tr $trails {
            lassign $tr order cN cP
            set G [llength $order]
            set ins {}
            foreach i $order { lappend ins [lindex $devN $i 0] }
            # runs of fingers of one input: {in first last}, and where each
            # may have its pad: on any finger, or beyond an end finger
            set runs {}
            set k 0
            while {$k < $G} {
                set j $k
                while {$j + 1 < $G && [lindex $ins [expr {$j + 1}]] eq [lindex $ins $k]} { incr j }
                lappend runs [list [lindex $ins $k] $k $j]
                set k [expr {$j + 1}]
            }
            set combos [list {}]
            foreach run $runs {
                lassign $run in k j
                set opts {}
                for {set i $k} {$i <= $j} {incr i} { lappend opts [list $i 0.0] }
                if {$j > $k && $k == 0} { lappend opts [list 0 -$sg(pshift)] }
                if {$j > $k && $j == $G - 1} { lappend opts [list $j $sg(pshift)] }
                set nc {}
                foreach cb $combos { foreach o $opts { lappend nc [concat $cb [list $o]] } }
                set combos $nc
            }
            foreach cb $combos {
                # the output crosses the gap on li1 in every column that has it
                # on both sides and room (li), or only on met1 (none)
                foreach xm $modes {
                    set p [sg_route $ins $cN $cP $xm $wl $wr $runs $cb $out $first $outright $egap g]
                    if {$p eq ""} continue
                    set cost [expr {($xm eq "li" ? 0.0 : 2.0) + [dict get $p m1len]}]
                    if {$cost < $bestcost} {
                        set bestcost $cost
                        set best [dict merge $p [dict create ins $ins cN $cN cP $cP wl $wl wr $wr]]
                    }
                }
            }
        }
        if {$best ne ""} break
    }
    }
    if {$best eq ""} { error "no routable layout for $pdn x$f" }
    dict set best wn $wn
    dict set best wp $wp
    dict set best out $out
    return $best
}

# Columns' x, pads, contacts and met1 routes for one trail, pad choice and
# output column; "" when it does not fit (li.3 or m1.2).
proc sg_route {ins cN cP xm wl wr runs padch out first outright egap gname} {
    global sg
    upvar $gname g
    set G [llength $ins]
    set gx {}
    set x0 [expr {$wl ? $sg(wide) : $sg(end)}]
    for {set k 0} {$k < $G} {incr k} { lappend gx [sg_g [expr {$x0 + $k * $sg(pitch)}]] }
    set cx [list 0.0]
    for {set k 1} {$k < $G} {incr k} { lappend cx [sg_g [expr {[lindex $gx $k] - $sg(pitch) / 2.0}]] }
    lappend cx [sg_g [expr {[lindex $gx end] + ($wr ? $sg(wide) : $sg(end))}]]
    # pads: {in x first last}; li1 0.17 wide, a crossing li1 column keeps
    # li.3 (and a pad widens towards it by sg(xshift) where it is at 0.34 + xshift)
    set pads {}
    foreach run $runs pc $padch {
        lassign $run in k j
        lassign $pc i sh
        lappend pads [list $in [sg_g [expr {[lindex $gx $i] + $sh}]] $k $j]
    }
    set xcs {}
    if {$xm eq "li" || $xm eq "limet"} {
        for {set c 0} {$c <= $G} {incr c} {
            if {[lindex $cN $c] ne $out || [lindex $cP $c] ne $out} continue
            # an input fed from the left comes in on the mid track past column 0
            if {$c == 0 && $first ne ""} continue
            set ok 1
            foreach pd $pads {
                if {abs([lindex $pd 1] - [lindex $cx $c]) < 0.34 - 1e-6} { set ok 0 }
            }
            if {$ok} { lappend xcs $c }
        }
        if {![llength $xcs]} { return "" }
        if {$xm eq "li" && $outright && [lindex $xcs end] != $G} { return "" }
    }
    # contacted columns per side; net -> terminals {x lo hi}
    set terms [dict create]
    for {set side 0} {$side < 2} {incr side} {
        set cols [expr {$side ? $cP : $cN}]
        for {set c 0} {$c <= $G} {incr c} {
            set net [lindex $cols $c]
            if {[sg_israil $net]} continue
            set isx [expr {[lsearch -exact $xcs $c] >= 0}]
            if {[llength [lsearch -all -exact $cols $net]] == 1 && !$isx} {
                # an internal node between its two devices only: no contact
                set other [expr {$side ? $cN : $cP}]
                if {[lsearch -exact $other $net] < 0} continue
            }
            set x [lindex $cx $c]
            if {$isx} {
                if {$side} continue
                dict lappend terms $net [list $x [expr {$g(nc0d) - 0.08}] [expr {$g(pc1d) + 0.08 - 0.17}]]
            } elseif {$side == 0} {
                dict lappend terms $net [list $x [expr {$g(nc0d) - 0.08}] [expr {$g(nc1) + 0.08 - 0.17}]]
            } else {
                dict lappend terms $net [list $x [expr {$g(pc0) - 0.08}] [expr {$g(pc1d) + 0.08 - 0.17}]]
            }
        }
    }
    if {$outright && $xm ne "li"} {
        # met1 to the next stage's input pad (its li1 on the mid track)
        global row
        set ext [sg_g [expr {[lindex $cx end] + 0.125 + 0.27 + 0.145 + $egap}]]
        dict lappend terms $out [list $ext $row(mid_li_y0) $row(mid_li_y0)]
    }
    # met1 stays m1.2 off every pad (a router lands there); an input with
    # pads apart joins them on met1 over the pads (MID)
    set keep {}
    set npads [dict create]
    foreach pd $pads {
        lassign $pd in x
        lappend keep [list $in [expr {$x - 0.085}] $g(pad0) [expr {$x + 0.085}] $g(pad1)]
        dict lappend npads $in $x
    }
    dict for {in xl} $npads {
        if {[llength $xl] > 1} {
            foreach x $xl { dict lappend terms $in [list $x $g(pad0) [expr {$g(pad1) - 0.17}] pad] }
        }
    }
    # nets needing met1: two or more terminals
    set nets {}
    dict for {net tl} $terms { if {[llength $tl] > 1} { lappend nets $net } }
    set choices [list {}]
    foreach net $nets {
        set isin [dict exists $npads $net]
        set tracks [expr {$isin ? "MID" : "NL PL PH"}]
        set nc {}
        foreach ch $choices { foreach t $tracks { lappend nc [concat $ch [list $t]] } }
        set choices $nc
    }
    set best ""; set bestlen 1e9
    foreach ch $choices {
        set rects {}
        set mcons {}
        set len 0.0
        foreach net $nets t $ch {
            set ty $g(t,$t)
            set xs {}
            foreach tm [dict get $terms $net] {
                lassign $tm x lo hi
                lappend xs $x
                if {$ty >= $lo - 1e-9 && $ty <= $hi + 1e-9} {
                    lappend mcons [list $x $ty]
                } else {
                    set ym [expr {$ty < $lo ? $lo : $hi}]
                    lappend mcons [list $x $ym]
                    if {$ym > $ty} {
                        lappend rects [list $net [expr {$x - 0.115}] [expr {$ty - 0.03}] [expr {$x + 0.115}] [expr {$ym + 0.23}]]
                    } else {
                        lappend rects [list $net [expr {$x - 0.115}] [expr {$ym - 0.06}] [expr {$x + 0.115}] [expr {$ty + 0.2}]]
                    }
                    set len [expr {$len + abs($ym - $ty)}]
                }
            }
            set xa [tcl::mathfunc::min {*}$xs]
            set xb [tcl::mathfunc::max {*}$xs]
            lappend rects [list $net [expr {$xa - 0.145}] [expr {$ty - 0.03}] [expr {$xb + 0.145}] [expr {$ty + 0.2}]]
            set len [expr {$len + $xb - $xa}]
        }
        if {[sg_clash [concat $rects $keep]]} continue
        if {$len < $bestlen} {
            set bestlen $len
            set best [dict create m1 $rects mcon $mcons m1len $len]
        }
    }
    if {$best eq ""} { return "" }
    dict set best gx $gx
    dict set best cx $cx
    dict set best pads $pads
    dict set best xcs $xcs
    # the output pin's column: an end one if any (its li1 reaches out);
    # none where the output reaches the next stage on met1
    if {![llength $xcs] || $xm eq "limet"} {
        dict set best xc -1
    } elseif {[lsearch -exact $xcs $G] >= 0} {
        dict set best xc $G
    } elseif {[lsearch -exact $xcs 0] >= 0} {
        dict set best xc 0
    } else {
        dict set best xc [lindex $xcs 0]
    }
    dict set best width [lindex $cx end]
    return $best
}

# Two met1 shapes of different nets closer than m1.2 (square metric), or a
# net's met1 on another input's pad.
proc sg_clash {rects} {
    global sg row
    set s $sg(m1s)
    set n [llength $rects]
    # the rails
    lappend rects [list VGND -100 -100 100 $row(rail_m1)]
    lappend rects [list VPWR -100 [expr {$row(h) - $row(rail_m1)}] 100 100]
    set n2 [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n2} {incr j} {
            lassign [lindex $rects $j] nb bx0 by0 bx1 by1
            if {$na eq $nb} continue
            set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
            if {$dx < $s - 1e-9 && $dy < $s - 1e-9} { return 1 }
        }
    }
    return 0
}

# ---------------------------------------------------------------- drawing

proc sg_mcon {x y} {
    sr mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# paint on the 5 nm grid
proc sr {layer x1 y1 x2 y2} {
    r $layer [sg_g $x1] [sg_g $y1] [sg_g $x2] [sg_g $y2]
}

# Draw a planned gate stage with column 0 at x = ox.
proc sg_draw_gate {p ox} {
    global row sg
    set wn [dict get $p wn]
    set wp [dict get $p wp]
    array set g [sg_ygeom $wn $wp]
    set gx {}; foreach v [dict get $p gx] { lappend gx [sg_g [expr {$v + $ox}]] }
    set cx {}; foreach v [dict get $p cx] { lappend cx [sg_g [expr {$v + $ox}]] }
    set ins [dict get $p ins]
    set cN [dict get $p cN]
    set cP [dict get $p cP]
    set xcs [dict get $p xcs]
    set G [llength $ins]
    set xa [lindex $cx 0]
    set xb [lindex $cx end]
    sr ndiff [expr {$xa - 0.125}] $g(ny0) [expr {$xb + 0.125}] $g(ny1)
    sr pdiff [expr {$xa - 0.125}] $g(py0) [expr {$xb + 0.125}] $g(py1)
    for {set k 0} {$k < $G} {incr k} {
        set x [lindex $gx $k]
        sr poly [expr {$x - 0.075}] [expr {$g(ny0) - 0.13}] [expr {$x + 0.075}] [expr {$g(py1) + 0.13}]
        sr nmoslvt [expr {$x - 0.075}] $g(ny0) [expr {$x + 0.075}] $g(ny1)
        sr pmos [expr {$x - 0.075}] $g(py0) [expr {$x + 0.075}] $g(py1)
    }
    # pads: a poly bar over the run's fingers in the gap, the contact and
    # li1 at the pad's x; the li1 wider where it has room (li.3), so that the
    # retargeter can put the pin on its row's x track without a stub
    set pads [dict get $p pads]
    foreach pd $pads i [lsearch -all $pads *] {
        lassign $pd in x k j
        set x [sg_g [expr {$x + $ox}]]
        set xa [expr {min($x - 0.135, [lindex $gx $k] - 0.075)}]
        set xb [expr {max($x + 0.135, [lindex $gx $j] + 0.075)}]
        sr poly $xa $g(pad0) $xb $g(pad1)
        sr polycont [expr {$x - 0.085}] $row(mid_li_y0) [expr {$x + 0.085}] $row(mid_li_y1)
        lassign [sg_padslack $p $i] el er
        sr locali [expr {$x - 0.085 - $el}] $g(pad0) [expr {$x + 0.085 + $er}] $g(pad1)
    }
    # contact columns
    for {set c 0} {$c <= $G} {incr c} {
        set x [lindex $cx $c]
        set xl [expr {$x - 0.085}]; set xr [expr {$x + 0.085}]
        set nn [lindex $cN $c]
        set pn [lindex $cP $c]
        set ncon [expr {$c == 0 || $c == $G || [sg_israil $nn] || [llength [lsearch -all -exact $cN $nn]] > 1 || [lsearch -exact $cP $nn] >= 0}]
        set pcon [expr {$c == 0 || $c == $G || [sg_israil $pn] || [llength [lsearch -all -exact $cP $pn]] > 1 || [lsearch -exact $cN $pn] >= 0}]
        if {[lsearch -exact $xcs $c] >= 0} {
            # an output column: li1 from N to P through the gap
            sr ndiffc $xl $g(nc0d) $xr $g(nc1x)
            sr pdiffc $xl $g(pc0x) $xr $g(pc1d)
            sr locali $xl [expr {$g(nc0d) - 0.08}] $xr [expr {$g(pc1d) + 0.08}]
            continue
        }
        if {$ncon} {
            if {$nn eq "VGND"} {
                sr ndiffc $xl $g(nc0s) $xr $g(nc1)
                sr locali $xl 0 $xr [expr {$g(nc1) + 0.08}]
            } else {
                sr ndiffc $xl $g(nc0d) $xr $g(nc1)
                sr locali $xl [expr {$g(nc0d) - 0.08}] $xr [expr {$g(nc1) + 0.08}]
            }
        }
        if {$pcon} {
            if {$pn eq "VPWR"} {
                sr pdiffc $xl $g(pc0) $xr $g(pc1s)
                sr locali $xl [expr {$g(pc0) - 0.08}] $xr $row(h)
            } else {
                sr pdiffc $xl $g(pc0) $xr $g(pc1d)
                sr locali $xl [expr {$g(pc0) - 0.08}] $xr [expr {$g(pc1d) + 0.08}]
            }
        }
    }
    foreach m [dict get $p mcon] {
        lassign $m x y
        sg_mcon [expr {$x + $ox}] $y
    }
    foreach m [dict get $p m1] {
        lassign $m net x0 y0 x1 y1
        sr metal1 [expr {$x0 + $ox}] $y0 [expr {$x1 + $ox}] $y1
    }
}

# Room (left, right) for pad i's li1 to widen: li.3 to the other pads and
# to the output column's li1 in the gap, at most 0.07 (the next pad's share).
proc sg_padslack {p i} {
    set pads [dict get $p pads]
    set x [lindex $pads $i 1]
    set objs {}
    foreach pd $pads j [lsearch -all $pads *] { if {$j != $i} { lappend objs [lindex $pd 1] } }
    foreach c [dict get $p xcs] { lappend objs [lindex [dict get $p cx] $c] }
    set el 0.07; set er 0.07
    foreach o $objs {
        if {$o < $x} {
            set el [expr {min($el, $x - $o - 0.34)}]
        } else {
            set er [expr {min($er, $o - $x - 0.34)}]
        }
    }
    return [list [sg_g [expr {max(0.0, $el)}]] [sg_g [expr {max(0.0, $er)}]]]
}

# Offset of the content in the cell: the one that puts the pins nearest the
# site centres (the retargeter maps site centres onto its x tracks), among
# those that keep the content inside.  pins: list of {x left_slack right_slack}.
proc sg_align {pins lo hi w} {
    global row
    set s $row(site)
    set omin [expr {-$lo}]
    set omax [expr {$w - $hi}]
    set best ""; set bestc 1e9
    set mid [expr {($omin + $omax) / 2.0}]
    for {set o [sg_g $omin]} {$o <= $omax + 1e-9} {set o [sg_g [expr {$o + 0.005}]]} {
        if {$o < $omin - 1e-9} continue
        set worst 0.0; set sum 0.0
        foreach p $pins {
            lassign $p x tl tr
            # 0.02 inside the slack where there is slack: the retargeter's
            # stretch moves things by a few nm
            set m [expr {min(0.02, ($tl + $tr) / 2.0)}]
            set a [expr {$x + $o - $tl + $m}]
            set b [expr {$x + $o + $tr - $m}]
            # nearest site centre to the interval [a, b]
            set k [expr {round(($a + $b) / 2.0 / $s - 0.5)}]
            set d 1e9
            foreach kk [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                set c [expr {($kk + 0.5) * $s}]
                set dd [expr {$c < $a ? $a - $c : ($c > $b ? $c - $b : 0.0)}]
                if {$dd < $d} { set d $dd }
            }
            if {$d > $worst} { set worst $d }
            set sum [expr {$sum + $d}]
        }
        set cost [expr {$worst * 100 + $sum + abs($o - $mid) * 0.01}]
        if {$cost < $bestc - 1e-9} { set bestc $cost; set best $o }
    }
    return [list $best $bestc]
}

# Width from column 0 to the last column of an sc_stage of nf fingers.
proc sg_invspan {nf} { return [expr {$nf * 0.46}] }

# Plan the stages with the output column sg(xshift) farther out: returns
# {plans pos nsites ox cost} (cost: how far the pins are from the site centres)
proc sg_layout {stages egap} {
    global row sg
    set ns [llength $stages]
    # plan: each stage's x extent relative to its own origin, and the
    # offsets between stages
    set plans {}
    set pos {}
    set x 0.0
    set lo 0.0
    set hi 0.0
    for {set k 0} {$k < $ns} {incr k} {
        set st [lindex $stages $k]
        set kind [lindex $st 0]
        set prev [expr {$k > 0 ? [lindex $stages [expr {$k - 1}] 0] : ""}]
        set next [expr {$k < $ns - 1 ? [lindex $stages [expr {$k + 1}] 0] : ""}]
        if {$kind eq "gate"} {
            lassign $st _ out pdn f wn wp
            set first ""
            if {$prev eq "inv"} { set first [lindex $stages [expr {$k - 1}] 1] }
            set p [sg_plan $out $pdn $f $wn $wp $first [expr {$next ne ""}] $egap]
            if {$k > 0} {
                # from the inverter's last column: diffusion 0.145 + difftap.3 + 0.125
                set x [sg_g [expr {$x + 0.145 + 0.27 + 0.125 + $egap}]]
            }
            lappend plans $p
            lappend pos $x
            if {$k == 0} { set lo [expr {-0.125 - 0.135}] }
            set x [sg_g [expr {$x + [dict get $p width]}]]
            set hi [expr {$x + 0.125 + 0.135}]
        } else {
            lassign $st _ out in nf wn wp nfn
            if {$k > 0} {
                # from the gate's last (output) column: 0.125 + difftap.3 + 0.145
                set x [sg_g [expr {$x + 0.125 + 0.27 + 0.145 + $egap}]]
            }
            lappend plans {}
            lappend pos $x
            if {$k == 0} { set lo -0.28 }
            set x [sg_g [expr {$x + [sg_invspan $nf]}]]
            set hi [expr {$x + 0.28}]
        }
    }
    set span [expr {$hi - $lo}]
    set nsites [expr {int(ceil($span / $row(site) - 1e-6))}]
    # pins and their slack inside their li1 (relative x)
    set apins {}
    for {set k 0} {$k < $ns} {incr k} {
        set st [lindex $stages $k]
        set x0 [lindex $pos $k]
        set p [lindex $plans $k]
        if {[lindex $st 0] eq "gate"} {
            set xc [dict get $p xc]
            set pads [dict get $p pads]
            foreach pd $pads i [lsearch -all $pads *] {
                lassign [sg_padslack $p $i] el er
                lappend apins [list [expr {[lindex $pd 1] + $x0}] $el $er]
            }
            set G [llength [dict get $p gx]]
            if {$xc >= 0 && $k == $ns - 1} {
                set sl [expr {$xc == 0 ? $sg(oslack) : 0}]
                set sr [expr {$xc == $G ? $sg(oslack) : 0}]
                lappend apins [list [expr {[lindex [dict get $p cx] $xc] + $x0}] $sl $sr]
            }
        } else {
            if {$k == 0} { lappend apins [list $x0 0.085 0.085] }
            if {$k == $ns - 1} { lappend apins [list [expr {$x0 + 0.46}] 0 $sg(oslack)] }
        }
    }
    lassign [sg_align $apins $lo $hi [expr {$nsites * $row(site)}]] ox cost
    return [dict create plans $plans pos $pos nsites $nsites ox $ox cost $cost]
}

proc sg_cell {name ports stages} {
    global row sg
    # a cell that cannot be planned leaves no stale layout behind
    catch {file delete -force $name.mag}
    set ns [llength $stages]
    # the narrowest cell, then the one whose pins sit best on the site centres
    set best ""
    # (a wider gap between stages is free where the cell has room: the mid
    # li1 track spans it)
    set egaps [expr {$ns > 1 ? {0.0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.13 0.14 0.15 0.16 0.17 0.18 0.19 0.2} : {0.0}}]
    foreach xs {0.05 0.03 0.0} {
        set sg(xshift) $xs
        set sg(wide) [expr {0.34 + $xs}]
        foreach eg $egaps {
            set L [sg_layout $stages $eg]
            if {$best eq "" || [dict get $L nsites] < [dict get $best nsites] ||
                ([dict get $L nsites] == [dict get $best nsites] && [dict get $L cost] < [dict get $best cost] - 1e-9)} {
                set best [dict merge $L [dict create xs $xs eg $eg]]
            }
        }
    }
    set sg(xshift) [dict get $best xs]
    set sg(wide) [expr {0.34 + $sg(xshift)}]
    set plans [dict get $best plans]
    set pos [dict get $best pos]
    set nsites [dict get $best nsites]
    set ox [dict get $best ox]
    sc_begin $name $nsites
    sc_implants
    set pins {}
    for {set k 0} {$k < $ns} {incr k} {
        set st [lindex $stages $k]
        set x0 [sg_g [expr {[lindex $pos $k] + $ox}]]
        set p [lindex $plans $k]
        set last [expr {$k == $ns - 1}]
        if {[lindex $st 0] eq "gate"} {
            sg_draw_gate $p $x0
            set gx [dict get $p gx]
            set ins [dict get $p ins]
            foreach pd [dict get $p pads] {
                set in [lindex $pd 0]
                if {![dict exists $pins $in]} { dict set pins $in [list [sg_g [expr {[lindex $pd 1] + $x0}]] [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]] }
            }
            set xc [dict get $p xc]
            if {$xc >= 0} {
                set xo [sg_g [expr {[lindex [dict get $p cx] $xc] + $x0}]]
                dict set pins [lindex $st 1] [list $xo [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]]
                if {$last && ($xc == 0 || $xc == [llength [dict get $p gx]])} {
                    # the output pin's li1 reaches out of the column towards the
                    # cell edge (room for the retargeter's x track)
                    if {$xc} {
                        sr locali $xo $row(mid_li_y0) [expr {$xo + 0.085 + $sg(oslack)}] $row(mid_li_y1)
                    } else {
                        sr locali [expr {$xo - 0.085 - $sg(oslack)}] $row(mid_li_y0) $xo $row(mid_li_y1)
                    }
                }
            } else {
                # no li1 crossing: the label on the output's first N column
                array set g [sg_ygeom [dict get $p wn] [dict get $p wp]]
                set c [lsearch -exact [dict get $p cN] [lindex $st 1]]
                set xo [sg_g [expr {[lindex [dict get $p cx] $c] + $x0}]]
                dict set pins [lindex $st 1] [list $xo [sg_g [expr {($g(nc0d) + $g(nc1)) / 2.0}]]]
            }
            if {!$last && $xc >= 0} {
                # output on the mid track to the next stage's input pad
                set xn [sg_g [expr {[lindex $pos [expr {$k + 1}]] + $ox}]]
                sr locali [expr {$xo - 0.085}] $row(mid_li_y0) [expr {$xn + 0.17}] $row(mid_li_y1)
            }
        } else {
            lassign $st _ out in nf wn wp nfn
            set xend ""
            if {!$last} {
                # to the next gate's first pad
                set pn [lindex $plans [expr {$k + 1}]]
                set xn [sg_g [expr {[lindex $pos [expr {$k + 1}]] + $ox}]]
                set xend [sg_g [expr {[lindex [dict get $pn gx] 0] + $xn}]]
            }
            sc_stage $x0 $nf $wn $wp $xend $nfn
            if {$last} {
                set xo [sg_g [expr {$x0 + 0.46}]]
                sr locali $xo $row(mid_li_y0) [expr {$xo + 0.085 + $sg(oslack)}] $row(mid_li_y1)
            }
            sc_inpad $x0
            dict set pins $in [list $x0 [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]]
            dict set pins $out [list [sg_g [expr {$x0 + 0.46}]] [expr {($row(mid_li_y0) + $row(mid_li_y1)) / 2.0}]]
        }
    }
    # ports made in index order (Magic's netlist follows the order they are made)
    set idx 0
    foreach pt $ports {
        incr idx
        if {$pt eq "VGND"} { sc_rails $idx [expr {$idx + 1}] [expr {$idx + 2}] [expr {$idx + 3}] }
        if {$pt in {VGND VNB VPB VPWR}} continue
        lassign [dict get $pins $pt] px py
        set cls [expr {[lindex [lindex $stages end] 1] eq $pt ? "output" : "input"}]
        sc_pin $pt $idx $px $py $cls signal
    }
    sc_end
}
