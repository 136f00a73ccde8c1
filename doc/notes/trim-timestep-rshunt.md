# trim_vref, drift: runs that stop wherever the last fF was added

**Seen.** CI of commit a71197e (2026-12-24, clean clone): trim_vref at tt stopped in its third
search at 1.004 us (TEST rises), 'timestep too small, trouble with node xdut.xlsr.outi'; the drift
bench's normal-mode operating point at 60 C, lit, failed gmin stepping, source stepping and the
transient operating point ('trouble with node vdda'). The trim bench with 20 mismatch samples and
at the five corners ran in the same CI, after wire loads on TEN, TENB, RG, RGB and 10 fF on the
bench's TEST and RANGE pins had mended other stops (doc/notes/trim-timestep-at-test-edge.md).

**Cause.** No node of the circuit: in a copy of trim_vref's third run cut at 1.3 us, removing the
new wire loads on RG and RGB let it run, and so did removing those on TEN and TENB instead. Each
added femtofarad moves the Newton iterations at the search's edges, where the level shifters'
latches, the logic's bridges and the test switch all move within a few ns; a stop then lands on
whichever node is stiffest that time. The drift bench's operating point at 60 C failed the same
way, with the divider's chain nodes in the singular-matrix warnings.

**Fix.** `.option rshunt=1e12` in the trim deck (benches/trim.sp, whose body the drift, trim_vref
and zt_supply benches run too): 1 TOhm from every node to
ground, 1 pA at 1 V, the conductance a circuit simulator's gmin puts across junctions; no figure
of the IP moves by it (the drift's normal-mode chords at tt: the same to 0.1 Ohm). The copy of
trim_vref's third run and the drift bench's normal-mode deck both ran with it. The normal-mode
benches also start their operating point at VCM on S, IIN and VCMB and VOUT dark (nodesets in
benches/lib/normal_mode.spice), which alone let the drift deck converge, with fewer gmin steps.
The wire loads stay: they are the drawn blocks' wiring, estimated.

**Not everywhere.** In the sign-off options for every bench (CI of commit 63ff1f2) it let the
planted fault no_startup pass: a bias without its start-up left the zero-current state on the
1 pA, and the startup bench, which must hold that state exactly, failed only at slow_cold (an
operating point that did not converge). So the option stays in the trim deck alone.
