# Trim over temperature: 37.8 % of dies hold 1.5 % at every temperature (model)

Seen: `make model-yield` (doc/model_records.md), 1000 dies at tt on the model, rhigh and rsil drawn
independently with the sigmas of the kit's resistors_stat.lib (8.33 % and 4.67 %), each searched
at 27 C. Every search found its reference code, and 92.2 % of dies are within 1.5 % of 10 kOhm at
their own operating temperature. But only 37.8 % stay within 1.5 % at every temperature from -40
to 125 C (worst 4.91 %). Each die's drift is 1.74 % p-p at the median and 3.94 % at the 95th
percentile, against 1.07 % for the typical die (drift bench, CI).

Cause:
- The split R_rsil / R_rhigh = 0.719 cancels the first-order drift only at the typical sheet
  resistances. A die whose rhigh moves by a fraction dh and rsil by ds keeps a first-order residue
  of about 0.58 x (-0.23 %/K) x dh + 0.42 x (+0.31 %/K) x ds, which is near 0 only when dh and ds are about equal.
- Both materials' second-order terms are positive (tt fit: rhigh 2.1e-6/K^2, rsil 3.0e-7/K^2), so
  Zt is lowest near 40 C. A trim at 27 C, close to that low point, leaves every die's error
  one-sided: from about 0 at 27 C up to its drift at -40 or 125 C.

The specification's rows hold: the trim within 1.5 % at each corner, and the drift p-p within
1.5 % at the typical process and 6 % at the process corners. What is missed is the product's
intent of 1.5 % at every temperature on every die, which no row states.

Fixes considered, none attempted (signoff/pending `trim_over_temp_spread`):
- Centre the one-sided error. The logic could fuse the found code plus one step, about 0.3 % lower
  Zt, so that the typical die straddles 10 kOhm. That changes the trim's target and the W4
  reference that the logic bench holds it to. It mends the curvature's share only, not the
  residue from the spreads.
- A second trim: a temperature-coefficient code that moves the rhigh/rsil share of one
  branch, found from a second measurement at another temperature. It needs a second test
  insertion and more matrix area.
