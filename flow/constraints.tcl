# =============================================================================
# constraints.tcl  The block's SDC against the built clock tree
# =============================================================================

# The stage has dropped SDC_FILE by now, and the SDC that the flow writes
# loses set_disable_inferred_clock_gating, so the block's own SDC is read again.
set ::clock_tree_built 1
source $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
