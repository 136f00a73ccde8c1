# verify: range 2's margin across mismatch

**Seen.** `signoff sim signoff/alnorm.toml verify --corner tt --samples 20 -j 1` (commit 4803526,
matrix and op-amp extracted, the other blocks schematic, 1235 s on one core for the nominal run and
20 samples): verify_errors 0 and readback_errors 0 in every sample. Range 2's Zt = (VOUT - VCM) /
100 uA at the fused code lies -2.93 to +4.03 % from 2.5 kOhm (sigma 1.78 %), range 1's -0.08 to
+0.33 % (sigma 0.11 %). The smallest |VOUT - VREF| is 4.93 mV (sample 8: range 2, +4.03 %, below
VCM + 0.265 V); at the five corners without mismatch it is 11.8 mV or more.

**Cause.** Range 1's search trims the op-amp's and the comparator's offsets into the code at
VCM + 1.0 V, so range 1's Zt carries none of them. Range 2 at the same code carries the op-amp's
offset, untrimmed, with range 2's larger noise gain (the plan's 3.5 times). The plan put it at about
1 % of range 2's 0.25 V; the samples give a sigma of 1.78 % (4.4 mV).

**Now.** Range 2's window (+-6 %) holds in all 20 samples, with 1.1 sigma of room beside the worst one.
The comparator's own offset eats into the 4.9 mV; it decided right in every sample. Nothing is
changed on the circuit (ip/ is not the bench's to change); if the gross check must hold further out,
the window (not the specification's) or range 2's offset is the place to look.
