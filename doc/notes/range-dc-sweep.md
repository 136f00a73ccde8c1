# range: a DC sweep of the code stalls and, once, gives a wrong code

**Seen.** `signoff run signoff/alnorm.toml`, row step_mc (range at tt, 20 mismatch samples,
schematic): each sample's DC sweeps of the code needed ngspice's gmin stepping at about 400 of
768 points (3 to 12 minutes a sample, against 27 s for the nominal run); with the attempt-3 matrix,
sample 10's lit sweep fell back to a transient operating point at code 36, and R at codes 36..39
came out 9 to 26 Ohm off, while bit 2 stayed set: a step of 0.445 % that the matrix does not have.

**Cause.** A DC sweep moves from one code to the next as a Newton step from the last solution;
at each code several level-shifter latches must flip, and a bistable latch is where Newton from
the old state fails. The fallback, a transient operating point, can leave a latch unresolved
(facts: a failed operating point silently becomes a transient one).

**Fix.** The range bench counts the code in a transient, as the logic would: D0 toggles every
code period (0.9 us), D7 once, with 1 ns edges through 1 kOhm; the photocurrent is 0, 50 and
100 uA for a third of each period; VOUT is taken 10 ns before the end of each phase and must be
within 100 uV of its value 60 ns earlier (else no step figure). At tt (sim, schematic) it gives the
DC sweep's figures to five digits (step_max_pct 0.29662, r_50_100_max_pct 0.04286), in 3.4
minutes a run.
