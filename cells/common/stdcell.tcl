# stdcell.tcl -- Magic procedures that draw urowlift standard cells.
#
# Every cell is drawn on a row template (the Tcl array "row", made from the
# rule table by flow/draw.sh).  A logic cell is a chain of
# inverting stages; each stage is a run of contact columns 0.46 um apart
# with a gate between each pair (source columns even, drain columns odd).
# The N and P devices of a stage share one poly gate per finger; the gap
# between the N and P diffusion holds one poly bar and one li1 track.
#
# Units: um everywhere (Magic is told "um" on every coordinate).

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The row template (array "row") comes from the rule table:
#   python -m urowlift.rules --tcl urow272   (flow/draw.sh writes it to build/rows/)
# It gives the rails, nwell and implant edges, the diffusion rows, the mid
# li1/poly track in the N-P gap and how far drain contacts may reach.

# Cell frame: rails on li1 and met1 with mcon on every site, nwell, pwell,
# rail and body labels, and the properties LEF and GDS need.
proc sc_begin {name nsites {li_rails 1}} {
    global row cellname cellw
    set cellname $name
    set cellw [expr {$nsites * $row(site)}]
    set w $cellw
    set h $row(h)
    catch {file delete -force $name.mag}
    load $name -silent
    # rails (li1 0.17 tall, met1 0.48 tall) centred on the cell edges
    foreach y [list 0 $h] {
        r metal1 0 [expr {$y - $row(rail_m1)}] $w [expr {$y + $row(rail_m1)}]
        if {!$li_rails} continue
        r locali 0 [expr {$y - $row(rail_li)}] $w [expr {$y + $row(rail_li)}]
        for {set i 0} {$i < $nsites} {incr i} {
            set xc [expr {($i + 0.5) * $row(site)}]
            r mcon [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        }
    }
    r nwell -$row(nwell_ovh) $row(nwell_y0) [expr {$w + $row(nwell_ovh)}] [expr {$h + $row(nwell_ovh)}]
    r pwell 0 -$row(rail_li) $w [expr {$row(nwell_y0) - 0.0}]
    property FIXED_BBOX "0um 0um ${w}um ${h}um"
    property LEFclass CORE
    property LEFsite $row(lib)_site
    property LEFsymmetry "X Y"
    property MASKHINTS_STDCELL 0um 0um ${w}um ${h}um
    property MASKHINTS_LVTN 0um 0um ${w}um $row(nwell_y0)um
}

# Implant hints that run to the cell's side edges so that abutted cells join
# their nsdm/psdm.  Logic cells: nsdm below, psdm above, with a gap in the
# middle.  The tap inverts them (p+ tap low, n+ tap high) and keeps its
# opposite implants 0.38 (nsd.2/psd.2) from the logic cells' ones at the
# corners it shares with them; over the rails it carries the logic cells'
# implants so that the rows join.
proc sc_implants {{tap 0}} {
    global row cellw
    set w $cellw
    set lo [expr {-$row(nwell_ovh)}]
    set hi [expr {$row(h) + $row(nwell_ovh)}]
    if {$tap} {
        set t0 [expr {$row(nsdm_top) - $row(tap_implant_gap)}]
        set t1 [expr {$row(psdm_bot) + $row(tap_implant_gap)}]
        property MASKHINTS_NSDM 0um ${lo}um ${w}um $row(nwell_ovh)um \
            0um ${t1}um ${w}um [expr {$row(h) - $row(nwell_ovh)}]um
        property MASKHINTS_PSDM 0um $row(nwell_ovh)um ${w}um ${t0}um \
            0um [expr {$row(h) - $row(nwell_ovh)}]um ${w}um ${hi}um
    } else {
        property MASKHINTS_NSDM 0um ${lo}um ${w}um $row(nsdm_top)um
        property MASKHINTS_PSDM 0um $row(psdm_bot)um ${w}um ${hi}um
    }
}

# Contact strip and its li1 for column x.  kind: s (to the rails), d (mid)
# or dp (a pfet-only drain: mid track and up).
proc sc_column {x kind wn wp} {
    global row
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set py1 $row(pdiff_y1)
    set py0 [expr {$py1 - $wp}]
    set xl [expr {$x - 0.085}]
    set xr [expr {$x + 0.085}]
    if {$kind eq "s"} {
        # licon.5c: 0.06 diffusion beyond the contact at the strip ends
        set nc0 [expr {$ny0 + 0.06}]
        set pc1 [expr {$py1 - 0.06}]
    } else {
        set nc0 [expr {max($ny0 + 0.06, $row(ndrain_c0))}]
        set pc1 [expr {min($py1 - 0.06, $row(pdrain_c1))}]
    }
    set nc1 [expr {$ny1 - 0.06}]
    set pc0 [expr {$py0 + 0.06}]
    if {$wn > 0} { r ndiffc $xl $nc0 $xr $nc1 }
    if {$wp > 0} { r pdiffc $xl $pc0 $xr $pc1 }
    # li.5: li1 covers each contact strip 0.08 beyond its ends
    if {$kind eq "s"} {
        if {$wn > 0} { r locali $xl 0 $xr [expr {$nc1 + 0.08}] }
        if {$wp > 0} { r locali $xl [expr {$pc0 - 0.08}] $xr $row(h) }
    } elseif {$kind eq "dp"} {
        # a pfet-only drain (sc_stage): li1 down to the mid track, no further
        r locali $xl $row(mid_li_y0) $xr [expr {$pc1 + 0.08}]
    } else {
        r locali $xl [expr {$nc0 - 0.08}] $xr [expr {$pc1 + 0.08}]
    }
}

# One inverting stage of nf fingers, first contact column at x0.
# Returns the x of its last column.  Draws diffusion, gates (nfet_01v8_lvt,
# pfet_01v8, L = 0.15), contacts, the poly bar with its contact at column 0
# and the li1 output track from the first drain column to x_out_end.
# nfn (default nf): only the first nfn fingers have an nfet; the others are
# pfet-only, their poly coming down to the bar only, so that a stage can have
# more P than N (pfet_01v8 has about a third of the lvt nfet's drive).
proc sc_stage {x0 nf wn wp {x_out_end ""} {nfn ""}} {
    global row
    set pitch 0.46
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
            # poly.8: 0.13 end cap beyond diffusion
            r poly [expr {$g - 0.075}] [expr {$ny0 - 0.13}] [expr {$g + 0.075}] [expr {$py1 + 0.13}]
            r nmoslvt [expr {$g - 0.075}] $ny0 [expr {$g + 0.075}] $ny1
        } else {
            r poly [expr {$g - 0.075}] $row(mid_po_y0) [expr {$g + 0.075}] [expr {$py1 + 0.13}]
        }
        r pmos [expr {$g - 0.075}] $py0 [expr {$g + 0.075}] $py1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i <= $nfn} {
            sc_column [expr {$x0 + $i * $pitch}] [expr {$i % 2 ? "d" : "s"}] $wn $wp
        } else {
            sc_column [expr {$x0 + $i * $pitch}] [expr {$i % 2 ? "dp" : "s"}] 0 $wp
        }
    }
    # poly bar in the N-P gap, contact over column 0 (licon.8a: 0.08 one way)
    set glast [expr {$x0 + ($nf - 0.5) * $pitch + 0.075}]
    r poly [expr {$x0 - 0.165}] $row(mid_po_y0) $glast $row(mid_po_y1)
    r polycont [expr {$x0 - 0.085}] $row(mid_li_y0) [expr {$x0 + 0.085}] $row(mid_li_y1)
    # output track over the drain columns
    if {$x_out_end eq ""} {
        set x_out_end [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * $pitch + 0.085}]
    }
    r locali [expr {$x0 + $pitch - 0.085}] $row(mid_li_y0) $x_out_end $row(mid_li_y1)
    return $xl
}

# li1 input pad over a stage's poly contact (li.6 area, li.3 to the output track)
proc sc_inpad {x0} {
    global row
    r locali [expr {$x0 - 0.17}] $row(mid_li_y0) [expr {$x0 + 0.17}] $row(mid_li_y1)
}

# A chain of stages: spec is a list of {nf wn wp ?nfn?} (nfn: fingers with an
# nfet, default all; see sc_stage); the last stage's output
# is the cell output.  Stages are 0.56 apart (0.29 of contact-to-diffusion
# edge both sides plus difftap.3 0.27).  Returns {x_in x_out_left x_out_right}.
proc sc_chain {nsites spec} {
    global row cellw
    set span 0
    set n [llength $spec]
    foreach st $spec { set span [expr {$span + [lindex $st 0] * 0.46}] }
    set span [expr {$span + ($n - 1) * 0.56}]
    # centre the chain; the first input pad needs 0.17 left of column 0
    set x0 [expr {round(($cellw - $span) / 2.0 * 200) / 200.0}]
    if {$x0 < 0.33} { error "cell too narrow for its stages" }
    set xi $x0
    sc_inpad $x0
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $spec $k] nf wn wp nfn
        set xnext [expr {$xi + $nf * 0.46 + 0.56}]
        if {$k < $n - 1} {
            set xl [sc_stage $xi $nf $wn $wp [expr {$xnext + 0.17}] $nfn]
        } else {
            set xl [sc_stage $xi $nf $wn $wp "" $nfn]
            set xo [expr {$xi + 0.46}]
        }
        set xi $xnext
    }
    if {$xl + 0.28 > $cellw} { error "cell too narrow for its stages" }
    return [list $x0 $xo]
}

# A pin label on li1 (a 0.17 square at x,y centre) made a port.
proc sc_pin {name idx x y class use {layer locali}} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port $name make $idx
    port $name class $class
    port $name use $use
}

# Rail and body ports.  Port order follows the schematic's pin order.
proc sc_rails {idx_vgnd idx_vnb idx_vpb idx_vpwr} {
    global row cellw
    set x [expr {$row(site) / 2.0}]
    # body labels sit off the rail labels: overlapping labels break "port make"
    sc_pin VGND $idx_vgnd $x 0 bidirectional ground metal1
    port VGND shape abutment
    sc_pin VNB $idx_vnb $x 0.3 bidirectional ground pwell
    sc_pin VPB $idx_vpb $x [expr {$row(h) - 0.3}] bidirectional power nwell
    sc_pin VPWR $idx_vpwr $x $row(h) bidirectional power metal1
    port VPWR shape abutment
}

proc sc_end {} {
    global cellname
    select top cell
    save $cellname
}

# Tie cell core (conb, decap).  A diode-connected pfet holds n2 near VPWR;
# n2 turns the nfet on, which holds LO at VGND; LO turns the output pfet on,
# which holds HI at VPWR.  Every node has one stable value whatever the load
# (a cross-held pair has a second state), and no gate sits on a rail.
# Columns: c0 (VGND below | n2 above) gate ln (nfet + diode pfet, gate n2)
#          c1 (LO below | VPWR above) gate lp (pfet, gate LO) c2 (HI above).
# Returns {c0 c1 c2}.
proc sc_tie {c0 ln lp wn wp {nhi 1}} {
    global row
    set c1 [expr {$c0 + 0.31 + $ln}]
    set c2 [expr {$c1 + 0.31 + $lp}]
    set ny0 $row(ndiff_y0)
    set ny1 [expr {$ny0 + $wn}]
    set py1 $row(pdiff_y1)
    set py0 [expr {$py1 - $wp}]
    r ndiff [expr {$c0 - 0.145}] $ny0 [expr {$c1 + 0.145}] $ny1
    r pdiff [expr {$c0 - 0.145}] $py0 [expr {$c2 + 0.145}] $py1
    set g0l [expr {$c0 + 0.155}]; set g0r [expr {$c1 - 0.155}]
    set g1l [expr {$c1 + 0.155}]; set g1r [expr {$c2 - 0.155}]
    # gate n2: full height, contact over c0 in the gap
    r poly $g0l [expr {$ny0 - 0.13}] $g0r [expr {$py1 + 0.13}]
    r poly [expr {$c0 - 0.165}] $row(mid_po_y0) $g0r $row(mid_po_y1)
    r nmoslvt $g0l $ny0 $g0r $ny1
    r pmos $g0l $py0 $g0r $py1
    r polycont [expr {$c0 - 0.085}] $row(mid_li_y0) [expr {$c0 + 0.085}] $row(mid_li_y1)
    # gate LO: pfet only (nhi fingers), falls into the gap to its contact over c2
    set c3 [expr {$c2 + ($nhi - 1) * (0.31 + $lp)}]
    r pdiff [expr {$c0 - 0.145}] $py0 [expr {$c3 + 0.145}] $py1
    for {set k 0} {$k < $nhi} {incr k} {
        set gl [expr {$g1l + $k * (0.31 + $lp)}]
        set gr [expr {$gl + $lp}]
        r poly $gl $row(mid_po_y0) $gr [expr {$py1 + 0.13}]
        r pmos $gl $py0 $gr $py1
    }
    r poly $g1l $row(mid_po_y0) [expr {max($c2 + 0.165, $gr)}] $row(mid_po_y1)
    if {$nhi == 2} { sc_column $c3 s 0 $wp }
    r polycont [expr {$c2 - 0.085}] $row(mid_li_y0) [expr {$c2 + 0.085}] $row(mid_li_y1)
    set nc0 [expr {max($ny0 + 0.06, $row(ndrain_c0))}]
    set pc1 [expr {min($py1 - 0.06, $row(pdrain_c1))}]
    # c0: VGND below (source strip), n2 above: down to its gate contact
    sc_column $c0 s $wn 0
    set xl [expr {$c0 - 0.085}]; set xr [expr {$c0 + 0.085}]
    r pdiffc $xl [expr {$py0 + 0.06}] $xr $pc1
    r locali $xl $row(mid_li_y0) $xr [expr {$pc1 + 0.08}]
    sc_inpad $c0
    # c1: LO below, up into the mid track and right to the LO gate contact;
    # VPWR above (source strip)
    sc_column $c1 s 0 $wp
    set xl [expr {$c1 - 0.085}]; set xr [expr {$c1 + 0.085}]
    r ndiffc $xl $nc0 $xr [expr {$ny1 - 0.06}]
    r locali $xl [expr {$nc0 - 0.08}] $xr $row(mid_li_y1)
    r locali $xl $row(mid_li_y0) [expr {$c2 + 0.17}] $row(mid_li_y1)
    # c2: HI (drain strip above the gap)
    set xl [expr {$c2 - 0.085}]; set xr [expr {$c2 + 0.085}]
    r pdiffc $xl [expr {$py0 + 0.06}] $xr $pc1
    r locali $xl [expr {$py0 + 0.06 - 0.08}] $xr [expr {$pc1 + 0.08}]
    return [list $c0 $c1 $c2 $c3]
}
