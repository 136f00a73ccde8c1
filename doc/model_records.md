# Long records on the model

These records come from the real-number model (model/alnorm_tia.sv), not from transistors. Its
coefficients were fitted at each corner by the model bench from the extracted matrix, the extracted
op-amp with the schematic bias, and the schematic comparator (`make -j5 model-coef`: `signoff sim
signoff/alnorm.toml model --corner C`). Each corner's fit agreed with the transistors within
0.0023 % (tt) to 0.0123 % (slow_cold) on Zt at the found code and at codes 0 and 255. The runs were
made on 2026-12-24 from the tree of commit 14fc950 (benches/model_bench.py, benches/model/,
model/alnorm_tia.sv, rtl/alnorm_ctrl.sv), and gave the same figures as the first runs from commit
4c7c553, whose comparator fit had an ideal bias current. They run outside CI.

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

## How to run them again

```
make -j5 model-coef    # the coefficients at the five corners (about 2 min on 5 cores)
make model-codes       # 256 codes x 35 temperatures x 5 corners in Icarus (about 3 min)
make model-yield       # 1000 searches in Icarus at tt (about 6 min)
```
