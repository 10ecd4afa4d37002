# Repair after the clock tree

# The flow has dropped SDC_FILE by this stage, so the SDC comes in under our own name.
set ::clock_tree_built 1
source $::env(OMEGA_SDC)

repair_timing_helper
detailed_placement
