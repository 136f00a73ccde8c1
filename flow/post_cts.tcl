# post_cts.tcl (POST_CTS_TCL): timing repair after the clock tree, with the committed SDC read
# again so that the port delays count from the tree's mean clock arrival (the flow's own repair
# after the tree is off: SKIP_CTS_REPAIR_TIMING = 1). ORFS has unset SDC_FILE by this stage, so
# config.mk passes the path as ALNORM_SDC.
set ::clock_tree_built 1
source $::env(ALNORM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
