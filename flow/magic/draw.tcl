# Draw one cell from its script.
# env: ROW_TCL (the row template from the rule table), CELL_TCL, OUTDIR
set root [file normalize [file dirname [info script]]/../..]
source $env(ROW_TCL)
source $root/cells/common/stdcell.tcl
cd $env(OUTDIR)
source $env(CELL_TCL)
quit -noprompt
