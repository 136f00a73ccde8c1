# trim: 'timestep too small' as TEST rises, in one mismatch sample

**Seen.** `signoff sim signoff/alnorm.toml trim --corner tt --samples 20` (matrix and op-amp
extracted, 2026-12-24, commit b1fa262 with the VCM buffer's 100 kOhm hold): sample 17 stopped at
1.004 us, 'cause unrecorded', the other 19 and the nominal run ran. At 1.000 to 1.005 us TEST rises
and the clock falls; the same time as sample 1's stop in doc/notes/divider-chain-timestep.md.

**Cause.** The same trap as the code lines' (doc/notes/trim-timestep-at-code-edges.md): the test
level shifter's outputs TEN and TENB, which switch the test switch and the comparator's enable,
had only their devices' capacitance in the top. A copy of the sample's run folder cut at 1.2 us
stopped the same way; with 5 fF on TEN and TENB it ran (so did `.option rshunt=1e12`, a simulator's
aid, not taken).

**Fix.** Estimated wire loads in ip/alnorm_tia.spice: 5 fF on TEN and TENB, and on RG and RGB, the
range level shifter's outputs, which run as far (to the divider's TGs and the buffer's enable),
until the top is drawn.

**Then.** The same 20 samples again: sample 16 stopped at 35.0 us, 'cause unrecorded' (TEST falls,
the tester lets go), and sample 19 at 0.3 us, 'trouble with node vdda' (rst_n rises). The bench's
TEST and RANGE pins had no capacitance of their own, where clk and rst_n have 10 fF of route. Copies
of both folders, cut just after their stop, ran with 10 fF on TEST and on RANGE (and with
`.option cshunt=1e-15`, a simulator's aid, not taken). benches/trim.sp gives TEST and RANGE their
10 fF of route, as the clock and the reset have.
