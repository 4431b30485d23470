# Draw one cell from its script.  Usage (env): CELL_TCL=path/to/cell.tcl OUTDIR=dir
set root [file normalize [file dirname [info script]]/../..]
source $root/cells/common/stdcell.tcl
row_$env(ROW)
cd $env(OUTDIR)
source $env(CELL_TCL)
quit -noprompt
