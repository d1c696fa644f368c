# The SDC is read again once the tree is built, so that its clock is propagated
# before timing repair. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(KOLSAR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
