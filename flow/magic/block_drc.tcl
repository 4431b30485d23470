# Magic full-style DRC of a routed block's merged GDS.
# env: GDS, TOP, REPORT.  Report: "TOP N" then one line per rule with its
# count and the first box (um).
gds read $env(GDS)
load $env(TOP)
select top cell
expand
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set f [open $env(REPORT) w]
puts $f "$env(TOP) $n"
if {$n > 0} {
    foreach {why boxes} [drc listall why] {
        set b [lindex $boxes 0]
        set um {}
        foreach v $b { lappend um [format %.3f [expr {$v * 0.005}]] }
        puts $f "  [llength $boxes] $why (at $um)"
    }
}
close $f
quit -noprompt
