# Draw one cell from its script.
# env: ROW_TCL (the row template from the rule table), CELL_TCL, OUTDIR
set root [file normalize [file dirname [info script]]/../..]
source $env(ROW_TCL)
# shared procedures first, then each family's own (cells/common/*.tcl)
source $root/cells/common/stdcell.tcl
foreach f [lsort [glob -nocomplain $root/cells/common/*.tcl]] {
    if {[file tail $f] ne "stdcell.tcl"} { source $f }
}
cd $env(OUTDIR)
source $env(CELL_TCL)
quit -noprompt
