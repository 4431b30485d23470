# GDS of a cell and Magic full-style DRC of its two wrappers.
# env: CELL, CELLPATH (colon list of folders with .mag), WORK (holds the
# wrapper .mag files written by urowlift.signoff), GDS (output), REPORT.
foreach d [split $env(CELLPATH) :] { addpath $d }
addpath $env(WORK)
set cell $env(CELL)
load $cell -silent
# areaid.standardc comes from the MASKHINTS_STDCELL property
gds write $env(GDS)
drc style drc(full)
set f [open $env(REPORT) w]
foreach wrap [list ${cell}__taps ${cell}__array] {
    load $wrap -silent
    select top cell
    expand
    drc check
    drc catchup
    set n [drc list count total]
    puts $f "$wrap $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts $f "  $why: [llength $boxes] ([lrange $boxes 0 1])"
        }
    }
    gds write $env(WORK)/$wrap.gds
}
close $f
quit -noprompt
