# LEF of one cell.  env: CELL, CELLPATH, WORK, LEF
foreach d [split $env(CELLPATH) :] { addpath $d }
cd $env(WORK)
load $env(CELL) -silent
lef write $env(LEF)
quit -noprompt
