# overload: range 1 recovery slowed by the VCM pin

**Seen.** `signoff sim signoff/alnorm.toml overload --corner C --samples 0` (2026-12-24, the
tree of commit ef1e491, matrix and op-amp extracted): overload_us 1.075 us at fast_cold against
the row's 1 us (tt 0.711, slow_cold 0.582, fast_hot 0.633, slow_hot 0.172 us), all in range 1;
range 2 recovered within 0.11 us everywhere. After the light fell VOUT came back within 25 mV
in 0.2 us, then crept the rest of the way with a time constant near 1 us, and the summing node S
crept with it, 27 mV below VCM at 5.05 us (fast_cold), while the op-amp's inner nodes were
already at their settled values.

**Cause.** The VCM pin itself. In range 1 the VCM buffer is off and its park switch XMPK holds
VCMB at the VCM pin (doc/notes/vcmb-floating.md); TG_a is open with its gate at VSS. In the
overload the photodiode node is pulled 1 V below VSS, R_a carries that to TG_a's node ra_t, and
TG_a's nmos, its source now 0.6 V below its gate, turns on: the VCM pin then feeds the
photodiode node through XMPK (a few kOhm), TG_a and R_a. About 270 uA for 1 us took the bench's
VCM (100 Ohm, 10 nF, the datasheet's recommendation) 27 mV down, and it recovered with the
source's own 1 us time constant; S follows VCM, and VOUT follows S.

**Fix.** VCMB only has to be held against leakage. First a long, weak switch (XMPK 0.5u/20u in
place of 1u/0.45u): in a copy of the fast_cold run folder, range 1 only (ngspice on the run's
deck, probes on VCM, S and VOUT), VCM moved 1.2 mV in place of 27 mV and VOUT was within 0.6 mV of
its settled value 0.2 us after the light fell. But in CI (commit 3f63ac9) the trim bench then
stopped on 'timestep too small' at fast_cold (11.5 us, in the search) and in two mismatch samples:
with the switch that weak VCMB was all but free in range 1 (doc/notes/vcmb-floating.md). The strong
switch again ran there; so did the strong switch with 50 kOhm in series and 2 fF on the node
between them, and a plain resistor.

Taken: no switch, 100 kOhm of rhigh from IN to OUT, always there (ip/vcmbuf.spice, XRPK). Off, it
holds VCMB at VCM and lets at most 15 uA through in an overload; on, the buffer holds OUT at IN and
the resistor carries 0.6 nA of offset. In copies of the CI run folders: the fast_cold search ran,
and the overload at fast_cold with 50 kOhm in series with the switch left VCM 2.1 mV low and VOUT
within 1.3 mV 0.2 us after the light fell.
In CI of commit 347e753, with the 100 kOhm hold: overload_us 0.105 to 0.155 us at the five corners
(fast_cold 0.107 us), both ranges.
