# ------------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock tree is built
# ------------------------------------------------------------------------------
# SDC_FILE is no longer set at this stage, so the constraints come by a name
# of the project's own.

set ::clock_tree_built 1
source $::env(CAHROW_SDC)

repair_timing_helper
detailed_placement
