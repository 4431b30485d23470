# LVS netlist of a routed block's merged GDS: hierarchical, no parasitics.
# env: GDS, TOP, WORK (for the .ext files), SPICE.
gds read $env(GDS)
cd $env(WORK)
load $env(TOP)
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $env(SPICE)
quit -noprompt
