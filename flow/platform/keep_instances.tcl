# Explicit instances of a block (named u_*) and the clock gates synthesis
# made (OPENROAD_CLKGATE) are the design: buffer removal, dead-logic
# elimination and the resizer must not remove or resize them.  dont_touch is
# stored in the odb, so setting it before floorplanning holds until
# release_instances.tcl (before CTS).
proc urow_kept_instances {} {
  set cells [get_cells -quiet u_*]
  foreach c [get_cells -quiet *] {
    if {[string match "*dlclkp*" [get_property $c ref_name]]} { lappend cells $c }
  }
  return [lsort -unique $cells]
}
foreach inst [urow_kept_instances] {
  set_dont_touch $inst
}
puts "keep_instances: [llength [urow_kept_instances]] instances are dont_touch"
