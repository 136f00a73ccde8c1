# sta.tcl: the flow's final timing at one corner, one corner a session as sign-off times a block.
# Loads the routed 6_final.odb with that corner's Liberty, extracts it afresh with the flow's
# OpenRCX rules scaled to the corner (slow: R and C 11 % up; fast: 11 % down), reads the committed
# SDC with the clock tree built (propagated clocks, port delays from the mean arrival, the 5 %
# derate), and prints OpenSTA's own figures for benches/flow.py:
#   worst slack max X / worst slack min Y   (setup and hold, ns, every path group)
#   alnorm_check_setup N                    (0: no unconstrained endpoint, unclocked register,
#                                            loop or clock fault)
#   alnorm_electrical S C F                 (pins over Liberty's and the SDC's max slew, max
#                                            capacitance and max fanout)
#   alnorm_antenna_nets N                   (nets breaking the antenna rule on the final layout)
# Environment (flow/run.sh): ALNORM_CORNER slow|fast, ALNORM_RESULTS (ORFS's results folder),
# ALNORM_STA (folder for the corner's SPEF), ALNORM_SDC, ALNORM_RCX_RULES, PLATFORM_DIR.
set corner $::env(ALNORM_CORNER)
set libs {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
set rc_scale {slow 1.11 fast 0.89}
if {![dict exists $libs $corner]} { error "unknown corner $corner" }

read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libs $corner]
read_db $::env(ALNORM_RESULTS)/6_final.odb

# a fresh extraction of the routed layout, scaled to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ALNORM_RCX_RULES)
set k [dict get $rc_scale $corner]
adjust_rc -res_factor $k -cc_factor $k -gndc_factor $k
set spef $::env(ALNORM_STA)/$corner.spef
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
read_sdc $::env(ALNORM_SDC)
set_propagated_clock [all_clocks]

puts "alnorm_corner $corner"
# Port delays missing are left out of this check: trim_in (static) has no input delay and code
# (the analog's) no output delay by design, both bounded by set_max_delay. A port with neither a
# delay nor a bound shows as an unconstrained endpoint (an output, or the registers it feeds).
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
  -loops -generated_clocks]
puts "alnorm_check_setup [expr {$clean ? 0 : 1}]"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "alnorm_electrical [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]\
 [sta::max_fanout_violation_count]"
puts "alnorm_antenna_nets [check_antennas]"
