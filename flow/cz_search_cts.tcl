# Repair after the clock tree, against port delays that follow it

# The constraints place the port delays at the tree's mean clock arrival, which
# exists only now, so they are read again before the repair. The flow's own
# repair at this step is off (SKIP_CTS_REPAIR_TIMING), and the flow no longer
# knows SDC_FILE here.
set ::clock_tree_built 1
read_sdc $::env(CZ_SEARCH_SDC)

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
