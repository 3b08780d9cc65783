# =============================================================================
# post_cts.tcl  timing repair against the built clock tree
# =============================================================================

# The port delays follow the tree, so the SDC is read again before repair.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
source $::env(SEQUENCER_FLOW_DIR)padding.tcl
detailed_placement
