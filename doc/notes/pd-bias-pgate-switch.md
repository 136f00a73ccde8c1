# power-down: the bias's pgate switch and the slow_cold run time

**Seen.** CI on a clean clone of commit 4de36f4 (2026-12-25, matrix
and op-amp extracted, the other blocks schematic): the spec part took 1510 s, of which the range
bench at slow_cold alone took 1318 s (tt 635 s, the other corners 541 to 648 s); loop and startup
at slow_cold also took two to four times their other corners. Every row held. The range bench's
time points were the same in number at every corner (75.4k to 78.3k), so slow_cold spent more
Newton iterations a point.

**Cause, by elimination.** The slow_cold range deck of that run, cut to its first 24 us and run
alone on one core: 93 s, against 54 s for the same cut at commit bdc8036 (before power-down). In
copies of the run with one part taken out: the op-amp's three PD switches 125 s, the top's S and
VOUT switches 95 s, the bias's IB clamps 96 s, the start-up's series switch 105 s, su's hold switch
73 s; the bias without any PD switch 56 s, the PD level shifter replaced by ideal sources 51 s, and
the bias with only its pgate pull-up XMPDP (pmos 1u/0.45u, gate on PDB) taken out 60 s. The pull-up
on the beta multiplier's PMOS gate, driven from the PD level shifter's output, is what the solver
paid for at slow_cold; the run time of a single cut run moves by some 10 % from other changes.

**Tried, and taken back.** XMPDP out (and the bias's PDB port with it), commit 68ab36c: the wake
rows held (idd_pd 0.0014 uA at slow_cold, 0.134 uA at fast_hot), and CI on a clean clone of that
commit took the range bench at slow_cold from 1318 to 763 s and the spec part from 1510 to 1294 s.
But two planted faults could no longer be judged there: with the start-up's injector gone
(no_startup) the startup bench's 1 ms supply ramp at tt stopped on 'timestep too small' at 0.41 ms
(node vdda_dec), and with the start-up left ungated (pd_startup_ungated) the wake bench at fast_cold
stopped the same way at its second wake-up. With nothing holding pgate, a bias whose core stays
dead leaves its PMOS gates to leakage alone, which the solver could not follow; a fault that cannot
be simulated is not caught. XMPDP is back (commit after 68ab36c), and the slow_cold run times stay
as in the first paragraph: part of CI's time (doc/notes/ci-time.md, signoff/pending
op_fallback_slow_cold).
