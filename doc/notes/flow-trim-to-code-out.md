# flow: trim_in to code_out at -180 ns under the 20 ns bound

**Seen.** With read mode in the RTL (code_out = trim_in while test_en and read_en are high), a
timing run of the synthesised logic with flow/constraint.sdc as it stood gave -180.3 ns of setup
slack from every trim_in bit to its code_out bit (slow Liberty, ideal clock; group "path delay",
required time -180 ns), although the mux adds 0.28 ns. read_en had no input delay either.

**Cause.** OpenSTA takes an endpoint's output delay off a `set_max_delay` bound: code_out carries
the tester's strobe (`set_output_delay -max 200`), so the 20 ns bound from trim_in became
20 - 200 ns. Before read mode trim_in reached only code, which has no output delay.

**Fix.** read_en joins rst_n and test_en among the tester's inputs (200 ns input delay), and
trim_in keeps its 20 ns from port to port to code_out as `set_max_delay 220 -from trim_in -to
code_out` (the -from/-to exception outranks the -from one). The same run then gave +19.7 ns on
trim_in -> code_out and +19.6 ns on trim_in -> code, and benches/flow.py: route_violations = 0,
setup_slack_ns = 9.7176, hold_slack_ns = 0.1108 (slow 9.7176 / 0.3381, fast 9.8864 / 0.1108).
