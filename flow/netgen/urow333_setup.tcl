# netgen setup for blocks of urow333 cells (issue 7).
# The kit's setup handles the devices; it treats fill, tap and decap cells
# specially only when they are named sky130_fd_sc_*, so our library says
# for itself:
# - fill_N and tap_1 have no devices.  Their netlists on both sides carry
#   nothing to compare, and each cell's own sign-off checks which ports its
#   layout joins (tap: VGND=VNB, VPWR=VPB; fill: nothing).  They are ignored.
# - decap_N has devices: it is compared like any cell, instance by instance
#   (no parallel merging, so a missing decap is a mismatch).
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach cell $cells1 {
    if {[regexp {^urow333__(fill_[0-9]+|tap_1)$} $cell]} { ignore class "-circuit1 $cell" }
}
foreach cell $cells2 {
    if {[regexp {^urow333__(fill_[0-9]+|tap_1)$} $cell]} { ignore class "-circuit2 $cell" }
}
