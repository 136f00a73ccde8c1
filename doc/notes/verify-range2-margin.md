# verify: range 2's margin across mismatch

**Seen.** `signoff sim signoff/alnorm.toml verify --corner tt --samples 20 -j 1` (commit 4803526,
matrix and op-amp extracted, the other blocks schematic, 1235 s on one core for the nominal run and
20 samples): verify_errors 0 and readback_errors 0 in every sample. Range 2's Zt = (VOUT - VCM) /
100 uA at the fused code lies -2.93 to +4.03 % from 2.5 kOhm (sigma 1.78 %), range 1's -0.08 to
+0.33 % (sigma 0.11 %). The smallest |VOUT - VREF| is 4.93 mV (sample 8: range 2, +4.03 %, below
VCM + 0.265 V); at the five corners without mismatch it is 11.8 mV or more.

**Cause.** Range 1's search trims the op-amp's and the comparator's offsets into the code at
VCM + 1.0 V, so range 1's Zt carries none of them. Range 2 at the same code carries them untrimmed:
by the circuit's equations the op-amp's offset with range 2's noise gain (1 + R / 4 kOhm, 3.5) and
the VCM buffer's offset through R_a and R_b (R / 4 kOhm, 2.5); the samples do not split the two.
The plan put the op-amp's share at about 1 % of range 2's 0.25 V; the samples give a sigma of
1.78 % (4.4 mV) for the whole.

**Now.** Range 2's window (+-6 %) holds in all 20 samples, with 1.1 sigma of room beside the worst
one. The comparator's own offset eats into the 4.9 mV; it decided right in every sample. The
circuit is unchanged. If the gross check must hold further out (a larger sample count), range 2's
untrimmed offset is the place to look: the window is the plan's.
