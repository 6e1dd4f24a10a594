# ----------------------------------------------------------------------
# post_cts.tcl       Timing repair against the built clock tree
# ----------------------------------------------------------------------

# The port delays follow the mean register clock arrival, which only
# exists once the tree is built, so the SDC is read again before repair.
set ::clock_tree_built 1
source $::env(CICAR_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
