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

**Fix.** XMPDP is gone (and with it the bias's PDB port). In power-down nbias is held at VSS, so the
core's NMOS are off and the mirror's diode carries only their leakage: pgate rests near VDDA and
the copies carry the same leakage into the bias lines' clamps. The start-up's hold on su keeps the
injector from turning the mirror on. `signoff sim signoff/alnorm.toml wake` after the change (2026-12-25): idd_pd 0.0013 uA at
slow_cold, 0.134 uA at fast_hot; wake_us 0.72 and 0.96 us; ivcm_pd 0.0015 and 0.057 uA; the other
wake rows as before. The startup bench at slow_cold and fast_cold held (0.24 us and 0 us), and the
planted fault pd_startup_ungated still fails idd_pd (704 uA at tt). The same 24 us cut of the range
deck with XMPDP gone ran in 60 s.
