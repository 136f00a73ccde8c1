# constraint.sdc: alnorm_ctrl, the Alnorm TIA's test-mode logic (rtl/alnorm_ctrl.sv), sg13g2 cells
# at 1.2 V. Read by the stock flow (config.mk), again after its clock tree (post_cts.tcl), and by
# the flow bench's final timing at each corner (sta.tcl). Units: ns, pF.
# Port delays count from the mean clock arrival at the registers (signoff help timing): the
# ideal edge before the tree, a reference register's clock pin once ::clock_tree_built is 1.

current_design alnorm_ctrl

# The tester's clock: 1 MHz, one step of the search a microsecond (architecture).
create_clock -name clk -period 1000.0 [get_ports clk]
# the tester's clock edge placement and jitter: 0.25 ns for setup, 0.05 ns for hold
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5 % early and late, on cells and nets, data and clock paths, at each corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Liberty's fanout limit, on clock nets too.
set_max_fanout 8 [current_design]

# Drivers: the tester's pins and the comparator's ls_dn reach the logic through buffers of drive 4.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Loads: code drives eight ls_up inputs (about 25 fF of thick-oxide gate each) and their wires;
# code_out and done reach the tester through the test pads' input buffers.
set_load 0.040 [get_ports {code[*]}]
set_load 0.020 [get_ports {code_out[*] done}]

# Port budgets after clocks, drivers and loads.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The tester's synchronous inputs: it drives rst_n (deasserted synchronously; asserted at any
# time), test_en and read_en between 0 and 200 ns (a fifth of the period) after its clock edge.
set tester_in [get_ports {rst_n test_en read_en}]
set_input_delay {*}$outside -max 200.0 $tester_in
set_input_delay {*}$outside -min 0.0 $tester_in

# The tester strobes code_out and done 200 ns before its next clock edge, and holds them 0 ns.
set tester_out [get_ports {code_out[*] done}]
set_output_delay {*}$outside -max 200.0 $tester_out
set_output_delay {*}$outside -min 0.0 $tester_out

# code feeds the level shifters and the matrix, which have no clock: no output delay and no
# hold check. In test mode the level shifter, the TIA's settling and the comparator's decision
# take about 500 ns of the 1 us step (architecture), so every path into code (the trial bits
# from the clock edge, test_en from the tester) must arrive within the other 500 ns.
set_max_delay 500.0 -to [get_ports {code[*]}]
# cmp: the comparator through ls_dn, asynchronous to clk, into the two-flop synchroniser. It has
# no budget against the clock: its input delay of 0 only starts the timer at the port (OpenSTA
# leaves a register fed only by an unclocked input unconstrained). Its path to the first flop
# (cmp_meta) keeps a 10 ns bound from the port, with no clock latency counted, and no hold check.
set_input_delay 0.0 -clock clk [get_ports cmp]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
# cmp changes at any time against clk: a hold check has no meaning on it (bounded above)
set_false_path -hold -from [get_ports cmp]

# trim_in: the fused code, static in the field, where no clock runs; its only paths go through
# the muxes to code (normal and read mode) and to code_out (read mode). They keep a 20 ns bound
# from the port (tighter than code's 500 ns), with no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {trim_in[*]}]
# OpenSTA takes an endpoint's output delay off a max delay's bound: to code_out, whose strobe is
# 200 ns before the clock, the same 20 ns from port to port is 200 + 20
set_max_delay 220.0 -ignore_clock_latency -from [get_ports {trim_in[*]}] \
  -to [get_ports {code_out[*]}]
# trim_in is static (the fuse): no hold check (bounded above)
set_false_path -hold -from [get_ports {trim_in[*]}]
