# flow: a bound on trim_in read against code's output delay

**Seen.** First run of the flow (flow/run.sh): setup slack -480.49 ns at both corners, on the
eight paths trim_in[k] -> code[k] (input buffer, code mux, output buffer: 0.49 ns). The flow's
repair chased them to the end ("Unable to repair all setup violations") and left 39 timing
repair buffers.

**Cause.** The SDC gave code an output delay of 500 ns against clk (the analog's half of the
1 us step) and trim_in a bound of its own, `set_max_delay 20 -from trim_in`. OpenSTA times a
path under set_max_delay that ends on an output with an output delay against
bound - output delay: 20 - 500 = -480 ns required.

**Fix.** code has no output delay: it feeds the level shifters, which have no clock. Every
path into it keeps a bound instead, `set_max_delay 500 -to code`; the tighter 20 ns bound from
trim_in wins on its own paths (19.5 ns slack slow). check_setup in flow/sta.tcl leaves out the
missing output delay check; a port with neither a delay nor a bound still shows there as an
unconstrained endpoint (seen with code's bound removed: eight endpoints). After the fix the
repair inserts one hold buffer, and the worst setup slack is cmp's 10 ns bound: 9.72 ns slow.
