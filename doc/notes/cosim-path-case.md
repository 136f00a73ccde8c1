# drift, trim_vref, zt_supply: the logic missing when the checkout's path has capitals

**Seen.** CI on a clean clone in /tmp/ci.X9ct (2026-12-24, commit 3f63ac9): the drift, trim_vref
and zt_supply benches stopped with 'DONE never rose: the search did not finish' at every corner,
while the trim bench, whose deck holds the same logic, ran. Their ngspice logs read
"/tmp/ci.x9ct/build/cosim/ctrl_fuse.vvp: Unable to open input file.", and ngspice then went on
with the logic's outputs at 0.

**Cause.** These three are command benches: benches/drift.py builds their decks and wrote the
logic's image into the d_cosim model line as an absolute path. ngspice lowercases a .model line's
strings, so a checkout whose path has a capital letter named a file that does not exist. The
sign-off command's own deck benches copy the image into the run folder under a lowercase name,
which is why trim ran. The runner's check of the log did not read Icarus's message as a failure.

**Fix.** drift.deck names the image as ./ctrl_fuse.vvp and drift.run copies it from build/cosim
into the run folder first (a missing image fails, naming `make cosim`); drift.run_failed reads
'Unable to open' as a failed run. Tests in tests/test_drift.py, with a capital in the path.
