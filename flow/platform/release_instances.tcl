# Before clock tree synthesis: CTS must reconnect the clock pins of the
# explicit clock gates and latches, which a dont_touch instance forbids.
# From here on the resizer can only swap a cell for an equivalent one that
# is not dont_use, and the hand-placed cells are dont_use (config.mk).
foreach inst [get_cells -quiet u_*] {
  unset_dont_touch $inst
}
