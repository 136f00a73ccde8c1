# logic and model benches: read_en left floating when the port was added

**Seen.** At commit ef123ad (read_en added to alnorm_ctrl) the logic bench ended with
failures = 1366 and reset_unknowns = 1288: code went to x in every test-mode case
(`logic_tb: miss ...: output unknown`, `code_out x, reference 166`). Icarus had warned
"Instantiating module alnorm_ctrl with dangling input port 4 (read_en) floating" for
benches/logic/logic_tb.sv and benches/model/tia_harness.svh (the model bench's search and yield),
and the bench scripts passed the warning by.

**Cause.** Neither bench tied the new port: read_en floated at z, so search_en = test_en && !z was
x in test mode, and code and code_out with it.

**Fix.** Both benches tie read_en (logic_tb drives it for its read-mode cases) and the model's new
pd; benches/logic.py and benches/model_bench.py (compile_bench) now fail on a "dangling input
port" warning, each with a test that leaves a port untied in a copy. The logic bench then gave
failures = 0 and reset_unknowns = 0.
