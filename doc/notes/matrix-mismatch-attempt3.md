# matrix: steps over 0.4 % in mismatch samples at tt (step_mc, R11; attempt 3)

Seen (attempt-1 matrix, schematic): range.sp at tt with 20 mismatch samples, step_max_pct above
0.4 % in 19 of 20 samples, worst 1.64 %. model/matrix.py (attempt-2 sizes, the kit's mismatch
terms): sigma of the bit weights 1.59 / 1.01 / 0.30 / 0.18 LSB for bits 7 / 6 / 5 / 4 against the
plan's 0.15 LSB; in 200 model draws at tt the largest step is above 0.4 % in 75 % of them.

The kit's resistor mismatch, checked first (benches/blocks/matrix_rmc.sp, tt, 10 samples x 8
separate instances of each size, schematic):

| piece (um) | sd across instances | smm_rsh / sqrt(W L) | mean shift against --samples 0 |
|---|---|---|---|
| rhigh 2 x 4 | 1.72 % | 1.79 % | +1.98 % |
| rhigh 4 x 16 | 0.63 % | 0.63 % | +0.61 % |
| rhigh 10 x 40 | 0.24 % | 0.25 % | +0.28 % |
| rhigh 20 x 50 | 0.14 % | 0.16 % | +0.16 % |
| rsil 0.5 x 100 | 0.25 % | 0.17 % | -0.03 % |
| rsil 2 x 100 | 0.09 % | 0.09 % | +0.05 % |

So sigma does scale with area as the card says (r3_cmc: rsh x exp(0.01 nsmm_rsh smm_rsh /
sqrt(W L)), W += nsmm_w smm_w / sqrt(L), L += nsmm_l smm_l / sqrt(W)); the narrow rsil also has
its width term (0.01 um^1.5 / sqrt(L) on 0.5 um, as large as the rsh term). But every instance
also moves by about +1 of its own sigma: resistors_mod_mismatch.lib draws nsmm_rsh, nsmm_w and
nsmm_l as gauss(1, 1, 1), mean 1 and sigma 1, where r3_cmc means a number of standard deviations
about 0 (its default is 0). In mismatch runs each piece is therefore biased by its own sigma, more
on small pieces, which is a systematic error of the bit weights on top of the random one. The kit
is not the project's to change; the model draws the pieces as the kit does (KIT_NSMM_MEAN = 1).

Cause: bit k's weight D_k = R_Nk^2 / (R_Nk + R_Pk + R_TG) moves with R_N 1.3-1.7 times and with
R_P 0.3-0.7 times, and the rhigh pieces of bits 4-7 were 9-26 um2 (sigma 1-1.7 % each). The step
at the carry 2^k - 1 -> 2^k moves by the error of D_k less the errors of the bits below it; the
room above the nominal step there is 0.86 LSB at 128, 0.6 at 192, 0.47 at 224, 0.41 at 240
and 0.35 LSB at the top codes (0.4 % of R against 1 LSB = 23 Ohm).

Fix: the same resistances, with the rhigh and rsil parts of bits 2-7 drawn as series pieces, each
its own instance, each as long as before (rhigh 4 um; rsil its old length) and n times as wide: n^2
the area and sigma / n, and the heads (not scaled by the process) stay the same fraction of every
resistor, so the corners are unchanged (one long wide piece would have the same sigma but its
heads a third or a ninth of the others' fraction: about 0.5 LSB of bit 7 at the process corners).
The pieces were added one at a time where they cut the share of model draws with a step above
0.4 % most per fF of poly (a greedy search on the chain linearised about its drawn values,
10000 draws with the kit's mean), down to 0.3 %:

| bit | R_N rhigh | R_N rsil | R_P rhigh | weight sigma (LSB) before / after |
|---|---|---|---|---|
| 7 | 9 x 20.44 x 4 | 1 x 0.5 x 131.0 | 2 x 10.90 x 4 | 1.59 / 0.27 |
| 6 | 8 x 20.41 x 4 | 2 x 1.02 x 116.1 | 5 x 8.34 x 4 | 1.01 / 0.15 |
| 5 | 3 x 19.19 x 4 | 2 x 1.02 x 45.6 | 2 x 12.50 x 4 | 0.30 / 0.11 |
| 4 | 2 x 14.68 x 4 | 2 x 1.02 x 39.6 | 4 x 11.69 x 4 | 0.18 / 0.08 |
| 3 | 1 x 9.9 x 4 | 2 x 1.02 x 29.1 | 3 x 7.16 x 4 | 0.09 / 0.07 |
| 2 | 1 x 14.41 x 4 | 1 x 0.5 x 19.5 | 3 x 7.22 x 4 | 0.04 / 0.03 |

Bit 7 stays above the plan's 0.15 LSB (0.27): the carry at 128 has the most room, and the last
pieces there cost 25-30 fF each for little. Model, tt: step above 0.4 % in 0.1 % (full chain,
1000 draws) to 0.35 % (linearised, 40000 draws) of the draws. Carry sigma against its room: 3.6
sigma at 240, 3.0 at 224, 2.7 at 192, 3.1 at 128; the bit-6 carry is the weakest.

Result (schematic; model figures say so):
- range.sp at tt, 20 mismatch samples (the step_mc row): step_max_pct 0.301-0.349 in 18 samples;
  sample 13 0.401 % at code 192 (bit-6 weight +0.34 LSB, bit 5 -0.21 LSB: a 2.8-sigma carry);
  sample 10 0.445 % at code 37, which is no mismatch (below). 18 of 20 met; before, 1 of 20.
  The fitted weights across the samples spread as the model says (bit 6 sd 0.17 LSB, bit 5
  0.12, bit 7 0.13).
- range.sp, --samples 0: step_max_pct 0.297 tt, 0.304 slow_cold, 0.326 slow_hot, 0.305 fast_cold,
  0.297 fast_hot (attempt 2: 0.297 / 0.304 / 0.325 / 0.305 / 0.298); cover 26.6 / 28.9 % at tt;
  R(0) 13.62 kOhm, R(255) 7.76 kOhm at tt; no clipped codes.
- matrix_temp.sp at tt: 738 / 1001 / 1219 fF at codes 0 / 157 / 255 (attempt 2: 407 / 670 / 888).
- loop.sp: pm_deg 77.8 / 65.5 at codes 0 / 255, fast_hot (attempt 2: 81 / 69); 83.1-94.0 over
  codes 0 and 255 at slow_cold; pm_test_deg 84.7 fast_hot.
- ac.sp: bw_mhz at code 0 12.95 slow_cold (attempt 2: 11.9), 24.5 fast_hot; 38.8 at code 255
  fast_hot with 0.91 dB of peaking. The extra poly sits mostly near VOUT (bits 6 and 7 are last in
  the chain), where it costs phase margin a little and no bandwidth.
- trim.sp at tt: code 157, zt_err_pct 0.18, decision_settle_mv 0.0017, clock_shift_pct ~0.
- resfit.sp at tt: the new R_N7 (nine pieces) 4.2577 kOhm, ratio 0.720, 0.93 % p-p, as before.

Sample 10: R at codes 36-39 is 9-26 Ohm off the sample's own fit (every other code within 0.2 Ohm),
and exactly those codes: the lit sweep's Newton failed at code 36, ngspice fell back to a transient
operating point (run.log: gmin and source stepping failed, "Transient op"), and the sweep kept that
state while bit 2 stayed set (36-39), back at 40. A latch in the code path (the ls_up of bit 2 or
its TG drive, most likely) left unresolved by the transient op, a known trap; sample 8 has a 6 Ohm
residual at code 36 too. Sample 10 gives the same 0.445 % in every run. The DC sweeps also run
slowly in some samples (samples 8 and 15: the dark sweep 10-12 minutes, gmin or source stepping at
most points), with the matrix's 69 resistor instances (34 before) among the singular nodes.

Left: step_mc is unmet: sample 13 (0.401 %) and sample 10 (a non-converged sweep point). The
bit-6 carry needs more room: R_N6 in 11 pieces, R_P6 in 7 and R_N5 in 4 take its sigma from 0.22
to 0.19 LSB (3.2 sigma, model) for about 140 fF more. The capacitance is 1.0 pF at code 157
against 0.5 pF: the area follows from sigma_R = 5 %um R / sqrt(A) at these resistances; less
would need smaller R_N and R_P (weights less sensitive), which brings the TGs back into the
corner steps (attempt 2). Bit 7's weight sigma is 0.27 LSB against the plan's 0.15.
The range bench's DC sweep needs its code steps to converge without the transient fallback
(or each code's latches resolved) before step_mc can be read on any matrix.
