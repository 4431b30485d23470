# Extraction: the LVS netlist (no parasitics) and the simulation netlist
# (with coupling capacitance).  env: CELL, CELLPATH, WORK, LVS, SIM
foreach d [split $env(CELLPATH) :] { addpath $d }
cd $env(WORK)
load $env(CELL) -silent
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $env(LVS)
ext2spice init
ext2spice cthresh 0
ext2spice -o $env(SIM)
quit -noprompt
