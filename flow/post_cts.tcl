# ------------------------------------------------------------------------------
# post_cts.tcl : timing repair on the built clock tree
# ------------------------------------------------------------------------------

# The flow's own repair after the tree is skipped and done here instead, with
# the SDC read again under clock_tree_built so that the ports are timed on
# propagated clocks. The flow unsets SDC_FILE by this step, so the path comes
# in DECODER_SDC.
set ::clock_tree_built 1
source $::env(DECODER_SDC)
repair_timing_helper
detailed_placement
