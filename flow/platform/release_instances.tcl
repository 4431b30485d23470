# Before clock tree synthesis: CTS must reconnect the clock pins of the
# explicit clock gates and latches, which a dont_touch instance forbids.
# From here on the resizer can only swap a cell for an equivalent one that
# is not dont_use, and the hand-placed cells are dont_use (config.mk).
source [file join [file dirname [info script]] keep_instances.tcl]
foreach inst [urow_kept_instances] {
  unset_dont_touch $inst
}
