# matrix: 1.4 pF to VSS, against the 0.5 pF budget

Seen: matrix_temp.sp at tt, code 157: cap_ff = 1403 (A and B driven together, 100 kHz).
The model's estimate was 404 fF (poly bodies 0.115 fF/um2 from matrix_tg.sp, TG junctions 0.36
fF/um).
Cause: the estimate left out the channel-to-gate capacitance of the switches that are on (gate at
a supply = AC ground): 100 um + 100 um of hv gate on bit 7 and bit 6 alone is several hundred fF.
The TGs were made wide to keep the switch share of R small (TG resistance drifts +60 %).
Fix (not yet done): trade TG width against R_sum (larger R_P, so R_TG/(R_N + R_P) stays small
with narrow TGs), count gate capacitance in model/matrix.py, and re-balance path budget.
