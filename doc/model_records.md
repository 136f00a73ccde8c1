# Long records on the model

These records come from the real-number model (model/alnorm_tia.sv), not from transistors. Its
coefficients were fitted at each corner by the model bench from the extracted matrix, the extracted
op-amp with the schematic bias, and the schematic comparator (`make -j5 model-coef`: `signoff sim
signoff/alnorm.toml model --corner C`). Each corner's fit agreed with the transistors within
0.0023 % (tt) to 0.0123 % (slow_cold) on Zt at the found code and at codes 0 and 255. The runs were
made on 2026-12-24 from the tree of commit 14fc950 (benches/model_bench.py, benches/model/,
model/alnorm_tia.sv, rtl/alnorm_ctrl.sv), and gave the same figures as the first runs from commit
4c7c553, whose comparator fit had an ideal bias current. They run outside CI. Range 2's
subsections come from runs of 2026-12-24 on the working tree on top of commit 306c5a0, which fitted
the divider as well and gave range 1's figures again unchanged.

## All 256 codes from -40 to 125 C at the five corners (`make model-codes`)

The model's normal-mode chord at 100 uA (the figure the trim and drift benches take) for each code
at 35 temperatures: -40 to 125 C in 5 C steps, and 27 C. The steps and DNL are the largest over
every code and temperature; "at corner T" is the corner's own temperature.

| corner | Zt code 0 / 255 at corner T (Ohm) | cover low / high (%) | largest step (%) (code, T) | largest DNL (LSB) | non-monotonic steps | drift p-p, any code (%) | code nearest 10 kOhm at 27 C, its drift (%) |
|---|---|---|---|---|---|---|---|
| tt | 13446 / 7898 | 25.6 / 26.6 | 0.301 (192, 125 C) | 0.38 | 0 | 0.92 to 1.33 | 163, 1.09 |
| slow_cold | 16387 / 9656 | 39.0 / 3.6 | 0.311 (240, 125 C) | 0.52 | 0 | 1.65 to 2.13 | 238, 1.73 |
| slow_hot | 16080 / 9542 | 37.8 / 4.8 | 0.311 (240, 125 C) | 0.52 | 0 | 1.65 to 2.13 | 238, 1.73 |
| fast_cold | 10743 / 6290 | 6.9 / 59.0 | 0.302 (255, -40 C) | 0.21 | 0 | 2.88 to 3.53 | 47, 2.97 |
| fast_hot | 11049 / 6513 | 9.5 / 53.5 | 0.302 (255, -40 C) | 0.21 | 0 | 2.88 to 3.53 | 47, 2.97 |

No code step exceeds the specification's 0.4 % anywhere in the table, and every corner's table is
monotonic. The trim range stands as the specification sets it: at the kit's slow resistors
(+25 % rhigh, +14 % rsil) the 10 kOhm code is 238 of 255, at the fast ones 47. The drift at the
10 kOhm code is close to the drift bench's on transistors at the code found at 27 C (CI run of
commit 6333d84: tt 1.07 %, slow_cold 1.73 %, fast_hot 2.95 %; drift rows at most 1.5 % and 6 %).
Failures: none.

### Range 2 (RANGE high): every code over temperature at the five corners

Run of 2026-12-24 on the working tree on top of commit 306c5a0, from the model, not from
transistors: `make -j2 model-coef`, then `make model-codes` (`python3 benches/model_bench.py codes
build/model_rec tt slow_cold slow_hot fast_cold fast_hot`), which now takes every code at the same
35 temperatures in range 2 as well (build/model_rec/codes2_CORNER.csv beside range 1's
codes_CORNER.csv). The same run gave range 1's table above figure for figure. The divider's
coefficients come from the model bench's divider block run at each corner (benches/model/div_fit.sp);
each corner's model agreed with the transistors in range 2 within 0.018 % (fast_cold) to 0.056 %
(fast_hot) on Zt2 at the found code and at codes 0 and 255 (row model_zt2, at most 0.3 %). The
divider's ratio is drawn ideal in the model: R_a and R_b take the same material spread, and the
model has no mismatch between them.

The chord is range 1's (100 uA, normal mode), with the divider ahead of S: a quarter of it reaches
the matrix. "Search's code at corner T" is the largest code whose range 1 Zt at the corner's
temperature is at least 10 kOhm, the code the search fuses there, offsets aside; it is the code
each corner's model bench found in Icarus (162, 243, 238, 44, 62), and its Zt2 is the bench's
zt2_model_ohm.

| corner | Zt2 code 0 / 255 at corner T (Ohm) | largest step (%) (code, T) | largest DNL (LSB) | non-monotonic steps | drift p-p, any code (%) | range 1's code nearest 10 kOhm at 27 C: Zt2 at 27 C (Ohm), its drift (%), Zt2 / Zt1 (against 0.25) | search's code at corner T: Zt2 there (Ohm, against 2.5 kOhm) | Zt2 / Zt1, any code and T |
|---|---|---|---|---|---|---|---|---|
| tt | 3359 / 1970 | 0.333 (192, 125 C) | 0.44 | 0 | 0.92 to 1.32 | 163: 2492, 1.10, 0.24944 (-0.22 %) | 162: 2497.7 (-0.09 %) | 0.24932 to 0.24983 |
| slow_cold | 4094 / 2397 | 0.376 (192, 125 C) | 0.63 | 0 | 1.60 to 2.13 | 238: 2481, 1.67, 0.24823 (-0.71 %) | 243: 2481.8 (-0.73 %) | 0.24810 to 0.24984 |
| slow_hot | 4017 / 2370 | 0.376 (192, 125 C) | 0.63 | 0 | 1.60 to 2.13 | 238: 2481, 1.67, 0.24819 (-0.72 %) | 238: 2485.9 (-0.56 %) | 0.24807 to 0.24979 |
| fast_cold | 2684 / 1571 | 0.301 (255, -40 C) | 0.25 | 0 | 2.88 to 3.50 | 47: 2498, 2.96, 0.24984 (-0.06 %) | 44: 2502.5 (+0.10 %) | 0.24963 to 0.24986 |
| fast_hot | 2760 / 1626 | 0.301 (255, -40 C) | 0.25 | 0 | 2.88 to 3.50 | 47: 2498, 2.96, 0.24979 (-0.08 %) | 62: 2498.4 (-0.07 %) | 0.24959 to 0.24980 |

Range 2 meets its rows on the model at every corner: Zt2 at the search's code is within 0.73 % of
2.5 kOhm (at most 1.5 %), and the drift at the 10 kOhm code is 1.10 % at tt (at most 1.5 %) and
1.67 % and 2.96 % at the slow and fast process (at most 6 %); no code drifts more than 1.32 % at tt.
Every table is monotonic, and the largest step, 0.376 % at the slow corners, stays under the 0.4 %
that the specification sets for range 1's steps. Range 2's linearity (its row linear2) is not in
this record: the chord is taken at 100 uA only.

Zt2 stays a little under a quarter of Zt1, for two reasons (the last column spans them):

- At code 0 every TG is off and the matrix is resistors alone: Zt2 / Zt1 = 0.24983 at tt, -0.07 %.
  That is the op-amp's finite gain (A0 = 73.6 dB) at range 2's higher noise gain,
  g = 1 + R / (R_a' + R_b'), about 4.2 with R = 13.4 kOhm and R_a' + R_b' near 4.15 kOhm:
  0.25 (A0 + 1) / (A0 + g) = 0.24983.
- With TGs on, range 1's chord runs 100 uA through the matrix, whose chain nodes rise up to about
  1 V above VCM, where the TGs' nmos conduct less; range 2's 25 uA leaves them lower and stronger,
  so R(code, T, k I) is lower. This takes the ratio down to 0.2493 at tt and 0.2481 at the slow
  corners, where the resistors are largest and the 10 kOhm code (238) has most TGs on. The
  transistors show the same: Zt2 / Zt1 at the found code is 2498.2 / 10013 = 0.24949 at tt and
  2482.1 / 10003 = 0.24813 at slow_cold in the model bench's normal-mode runs.

Since range 1's trim error is one-sided (the search fuses the last code at or above 10 kOhm), this
shortfall brings range 2 no closer to the 1.5 % limit than -0.73 %. Failures: none.

## The trim over 1000 dies at tt (`make model-yield`)

1000 dies, seed 1 (benches/model_bench.py, `draw_dies`). Each die draws rhigh's and rsil's sheet
resistance independently with the sigmas of the kit's statistical library (resistors_stat.lib:
8.33 % and 4.67 %, so the +-25 % and +-14 % of its corners are three sigma), the op-amp's and the
comparator's offsets (the fitted systematic offset plus 0.7 mV sigma each, the offset budget) and an
operating temperature, uniform from -40 to 125 C. For each die alnorm_ctrl searches at 27 C with
100 uA and VREF = VCM + 1.0 V, as the specification's tester does; the found code is checked
against the reference (the largest code whose VOUT at 100 uA exceeds VREF plus the comparator's
offset), then fused, and the normal-mode Zt is read at the die's operating temperature and at every
5 C from -40 to 125 C.

| figure | result |
|---|---|
| searches that missed their reference code | 0 of 1000 |
| dies within 1.5 % of 10 kOhm at their operating temperature | 92.2 % (78 outside) |
| worst at the operating temperature | +4.00 % (die 24: rhigh -22.6 %, 120.7 C) |
| dies within 1.5 % at every temperature from -40 to 125 C | 37.8 % (622 outside) |
| worst over -40 to 125 C | 4.91 % (die 802) |
| each die's drift p-p over -40 to 125 C | median 1.74 %, 95th percentile 3.94 %, largest 6.99 % |
| Zt over temperature against 10 kOhm | lowest -2.96 %, highest +4.91 % (median die -0.06 % to +1.69 %) |

Every search found its reference code, so the logic and the comparator do what the trim needs on
every die. What misses 1.5 % is the drift after the trim, not the trim:

- The split cancels the first-order drift only at the kit's typical sheet resistances (R_rsil /
  R_rhigh = 0.719, design review R9). A die whose rhigh and rsil move apart keeps a first-order
  residue: rhigh's -0.23 %/K weighs more where rhigh is high, rsil's +0.31 %/K where rsil is high.
  Drawn independently, as the kit's statistics draw them, the materials move apart on most dies.
- The second-order terms of both materials are positive (rhigh 2.1e-6/K^2, rsil 3.0e-7/K^2 in the
  tt fit), so Zt is lowest near 40 C and rises towards both ends. A trim at 27 C, close to that low
  point, leaves the error one-sided: from about 0 at 27 C up to the die's drift at -40 or 125 C.

The specification bounds these separately, and both rows hold on transistors: the trim within
1.5 % at each corner's temperature, and the drift from -40 to 125 C at most 1.5 % p-p at the
typical process and 6 % at the slow and fast process corners. The share of dies within 1.5 % at
every temperature is not a row of the specification; it stands here as a record, and on
signoff/pending as the project's note `trim_over_temp_spread`. Failures: the 622 dies above, printed
by the run (the first of them listed with their draws in its output).

### Range 2 at each die's fused code

Run of 2026-12-24 on the working tree on top of commit 306c5a0, from the model, not from
transistors: `make model-yield`, the same 1000 dies (seed 1) and searches as above, which gave range
1's figures above unchanged. After its search and range 1's chords, each die raises RANGE at the
code it fused and its Zt2 is read at its operating temperature and at every 5 C from -40 to 125 C,
against 2.5 kOhm. The divider's ratio is drawn ideal: the model has no mismatch parameter between
R_a and R_b, so a die's divider moves only with its material spread, which R_a and R_b share.

| figure | range 1 (against 10 kOhm) | range 2 (against 2.5 kOhm) |
|---|---|---|
| dies within 1.5 % at their operating temperature | 92.2 % (78 outside) | 93.7 % (63 outside) |
| worst at the operating temperature | +4.00 % (die 24) | +3.89 % (die 24) |
| dies within 1.5 % at every temperature from -40 to 125 C | 37.8 % (622 outside) | 51.6 % (484 outside) |
| worst over -40 to 125 C | 4.91 % (die 802) | 4.78 % (die 802) |
| each die's drift p-p over -40 to 125 C (% of the target) | median 1.74 %, 95th percentile 3.94 %, largest 6.99 % | median 1.75 %, 95th percentile 3.95 %, largest 6.95 % (die 183) |
| Zt over temperature against the target | lowest -2.96 %, highest +4.91 % (median die -0.06 % to +1.69 %) | lowest -3.20 %, highest +4.78 % (median die -0.27 % to +1.47 %) |
| Zt2 / Zt1 at the operating temperature | | 0.24932 to 0.24980 |

Range 2 follows range 1 die by die: the same dies are worst, and each die's drift p-p is the same
within 0.04 % of the target, since the divider's legs are the matrix's materials in the same
proportion and carry the trim's spread together. Its figures are a little better only because Zt2
sits 0.08 to 0.27 % under a quarter of Zt1 (the finite gain at a higher noise gain, and the TGs at a
quarter of the current: the section above), which moves range 1's one-sided error towards the
middle. What misses 1.5 % is again the drift after the trim, not the divider. As for range 1, the
share of dies within 1.5 % at every temperature is a record, not a row of the specification.
Failures: the 63 dies outside 1.5 % at their operating temperature and the 484 outside at some
temperature, printed by the run (the first ten listed with their draws in its output). A mismatch
between R_a and R_b would add its own error to every die's Zt2; the model draws none.

## How to run them again

```
make -j5 model-coef    # the coefficients at the five corners (about 2 min on 5 cores, 4 min with -j2)
make model-codes       # 256 codes x 35 temperatures x 5 corners in Icarus, both ranges (about 5 min)
make model-yield       # 1000 searches in Icarus at tt, then range 2 at each fused code (about 6 min)
```
