# CI: the range bench at slow_cold over its time-out

**Seen.** `.ci/run` on a clean clone of commit 3707fc9 with an empty HOME (2026-12-25, 8 cores)
exited 1 after 58 min 48 s: signoff/alnorm.toml's spec check stopped with an error, "at slow_cold,
ngspice had not finished after 30 minutes" in the range bench, so the step row had one corner
without a value. No netlist line differed from the previous clean-clone run that day (commit
03f8908, exit 0 in 52 min 42 s); comments only had moved.

**Cause.** The range bench carried the default time-out (10 minutes, times the patience of 3). The
same run alone on an idle machine (`signoff sim signoff/alnorm.toml range --corner slow_cold`,
one ngspice thread) took 22 min 32 s. In CI eight runs share the eight cores, and in that run the
range bench at tt took 1206 s against 635 s in the CI of commit 4de36f4: slow_cold's 1352 s
stretched past 1800 s. Why slow_cold costs twice the other corners is in
doc/notes/pd-bias-pgate-switch.md.

**Fix.** A time-out of its own on the range bench. `minutes = 20`, as the trim, drift and startup
benches have, was the first try (commit 76fa188): the tool's message showed that `minutes` is the
whole time-out, not a figure that the patience of 3 multiplies, and the next CI on a clean clone
stopped the same run after 20 minutes. `minutes = 60` now: about 2.7 times the run alone. No
figure, limit or row changes. CI's time stays over 25 minutes (signoff/pending ci_time,
op_fallback_slow_cold); the bench's slow_cold cost is the work of that row.
