# flow: cmp's synchroniser flop unconstrained without an input delay

**Seen.** With cmp given only its bound (`set_max_delay 10 -ignore_clock_latency -from cmp`,
`set_false_path -hold -from cmp`) and no input delay, check_setup in flow/sta.tcl reported
"There is 1 unconstrained endpoint: cmp_meta/D", although report_checks -from cmp times the
path under the bound (9.72 ns slack, group "path delay").

**Cause.** OpenSTA counts a register input whose only arrivals come from an unclocked input as
unconstrained, whatever path delay exception covers it. An output fed that way (trim_in ->
code) is not flagged: there the bound counts.

**Fix.** cmp gets `set_input_delay 0 -clock clk`: it starts the timer at the port and sets no
budget, since the bound replaces the setup check, -ignore_clock_latency leaves the clock tree
out, and the hold check stays false. cmp is still asynchronous in sign-off's terms (it has a
maximum delay and a false path). check_setup is then clean at both corners.
