# POST_CTS hook of the stock flow (flow/config.mk): with the tree built, read the SDC again so that
# its port budgets count from the registers' mean clock arrival (/opt/signoff/sdc.tcl), then repair
# setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(SULPIPE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
