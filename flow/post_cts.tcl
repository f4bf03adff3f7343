# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# The constraints are read again so that the clock is propagated through the
# new tree before repair.
set ::clock_tree_built 1
source $::env(GWARM_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
