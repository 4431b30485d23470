# Explicit instances of a block (named u_*) are the design: the resizer and
# the buffer removal must not resize or remove them.  dont_touch is stored in
# the odb, so setting it before floorplanning holds for every later stage.
foreach inst [get_cells -quiet u_*] {
  set_dont_touch $inst
}
puts "keep_instances: [llength [get_cells -quiet u_*]] explicit instances are dont_touch"
