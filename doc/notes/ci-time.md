# CI time with the matrix and op-amp extracted

## What was seen
With both blocks drawn and every bench of the TIA on their extracted netlists, `.ci/run` on a
clean clone took 33 min 51 s (commit ee58977), 35 min 10 s (commit 1ca5f51) and 35 min 13 s (commit 85ea292), against the
30 minutes it aims at. The range bench is most of it: in the first of those runs its 25 runs (five
corners and the 20 mismatch samples of step_mc) took 10855 s of the 13000 s that all benches took
together, 6 to 8 minutes each on a loaded machine, and tt_sample_14 alone took 15 minutes in both
runs.

## Causes
- Magic writes a MOS a finger: the op-amp alone went from 13 devices to 227. One range run at tt
  took 13.4 min with Magic's netlist against 5.0 min on the schematic (four runs sharing the
  machine).
- The range bench's maximum time step went from 20 to 8 ns so that its own integration error
  passes its settled test at the crossing ff_highres (doc/notes/range-time-step.md): a fifth more
  time a run.
- Two fifths of the range bench's time points fall in the first 25 ns of each code, where the
  counter's edges switch the level shifters and the TGs; the flat parts of the phases are cheap.

## What was done
- The project's own merged extracted netlist (layout/merge.py, `extracted = path` in
  signoff/alnorm.toml): Magic's fingers merged back into one device each, every capacitor kept.
  A range run at tt took 5.3 min with the merged op-amp and 6.9 min with the merged op-amp and
  matrix (the same four runs sharing the machine).
- step_mc read range_mc, the range bench without its 50 uA phase: a sixth fewer time points a
  sample (55.9k against 66.4k), still 20 samples of 6 to 14 minutes. It now reads matrix_mc
  (benches/matrix_mc.sp): the extracted matrix alone, A held at VCM, 100 uA into B, the gates from
  bench sources at VDDA and 0, a DC sweep of all 256 codes. With no latch in the deck the sweep
  converges code to code without gmin stepping (the whole TIA's DC sweep could not:
  doc/notes/range-dc-sweep.md). At tt it gives 13.449 / 7.900 kOhm and a step of 0.2942 %, the
  range bench's figure (0.294 %); 20 samples take 10 s on two cores and give 0.300 to 0.358 %
  (range_mc: 0.300 to 0.362 %; the draws differ with the deck's instance names). The row, its
  0.4 % and its 20 samples are unchanged; the whole TIA's steps stay the range bench's at the five
  corners, and trim_mc runs the whole TIA's search in the same 20 samples.
- Wiring capacitors below 0.1 fF were left out of the merged netlist (857 of the matrix's 1682, 22 fF
  of its 2038 fF) and put back: one range_mc sample took 294 and 313 s without them against 389 s
  with them, but in the CI run of commit 5e1b198 trim's tt sample 11 and one trim_vref search
  stopped on 'timestep too small' at a node between two of R_L's narrow rhigh pieces, left with
  0.24 fF.
- Counter edges of 20 ns in place of 1 ns were tried and left: 391 s, no gain. Two fifths of the
  time points follow the code change whatever the edge, while the level shifters and TGs switch.
- Shorter code periods were looked at and left: at slow_hot the 300 ns phase already settles
  within 91 uV of the 100 uV test, and a 233 ns phase leaves 1 mV.

## Now
With matrix_mc in place of range_mc, and the model, logic and flow benches added, `.ci/run` on a
clean clone took 20 min 32 s (commit 6333d84), within the 30-minute aim. No row was dropped or
shortened.

## Range 2
With range 2 in the trim, drift, ac, loop, noise, supply and overload benches, the zt_supply and
overload benches added, and the range bench's code period at 1.2 us
(doc/notes/range-settle-slow-hot.md), `.ci/run` on a clean clone took 20 min 25 s (commit 347e753).

## With read mode and power-down (issue 13)
CI on clean clones, 2026-12-25: commit 4de36f4 40 min 0 s (spec 1510 s, faults 800 s), commit
68ab36c 37 min (spec 1294 s, faults 749 s, two faults unjudged: doc/notes/pd-bias-pgate-switch.md).
The spec part is bound by the machine's 8 cores: its runs add up to about 10,000 s of one core. New
in it: the verify bench (5 corners and 20 samples, about 70 s each: 1,770 s) and the wake bench
(5 corners, 130 to 235 s each with 63 us a case; 37 us a case since, 89 s at fast_hot). The runs at
slow_cold take two to four times the other corners since power-down was added (the range bench
1318 s against 541 to 648 s, the loop bench 450 s against 92 to 131 s;
doc/notes/slow-cold-op-fallback.md). The faults run after the spec part, their corners two at a
time: pd_startup_ungated (the wake bench at five corners) took 800 s and no_startup (the startup
bench at five corners) 363 s. `make trim` takes 59 s at tt on one core (52 s at the issue's start).
