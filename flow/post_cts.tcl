# PORT DELAYS AFTER THE TREE
# ORFS has unset SDC_FILE by this step, so the path comes as WAIRX_SEQ_SDC.
set ::clock_tree_built 1
source $::env(WAIRX_SEQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
