# matrix: steps over 0.4 % at the slow and hot corners, and 1.4 pF (attempt 2)

Attempt 2 of the step/DNL-at-corners and capacitance problem (attempt 1: matrix-capacitance.md,
matrix-low-bit-weights.md).

Seen (attempt-1 matrix, chain A - bits 0..3 - 7 - 6 - 5 - 4 - R_FIX - B, schematic): range.sp
step_max_pct tt 0.311, fast_cold 0.314, fast_hot 0.442, slow_cold 0.546, slow_hot 0.953 (row
0.4 % at every corner); matrix_codes.sp at slow_hot: DNL 3.5 LSB at the 127/128 carry.
matrix_temp.sp at tt: 711 / 1403 / 2079 fF at codes 0 / 157 / 255 (budget 0.5 pF); loop.sp at tt,
code 255: PM 44.8 deg.

Cause: matrix_tgw.sp (one TG half alone, per um of W) shows the hv nmos collapsing with node
voltage: 496 uS/um at 1.0 V, 332 at 1.5 V, 119 at 2.0 V at tt, and 266 / 136 / 7 at slow_hot; the
hv pmos gives only 50-90 uS/um at 1.7-2.2 V. With the bits 4-6 TGs at 1.6-1.9 V, their R_TG at
slow_hot was 2-3.6 times the tt value that R_P had been sized with, and it moved with bit 7
(bit 7 sat before them): D_k = R_Nk^2/(R_Nk + R_Pk + R_TG) fell by 0.5-1 LSB each, all in the
same direction, at the 127/128 carry. The 100 um TGs that held bit 7 down were the 1.4 pF: on,
the channel couples to the gate (3.0 fF/um nmos, 2.8 fF/um pmos, matrix_tgw.sp), off 1.0 / 0.7.

Fix: the bits in ascending order (bit 0 next to A, bit 7 last, then R_FIX). A TG's node voltage
then depends only on the bits below it, so each bit's weight is set at its own carry code (every
lower bit off), the state it is sized in at every corner; the lower bits only stretch the steps
above them a little, smoothly. Widths and R_N chosen in model/matrix.py, whose chain solve with
the matrix_tgw.sp tables per corner gives the range bench's step to 0.001 %: minimum capacitance
with step <= 0.33 % at every corner, switch share at code 157 <= 1.1 % (drift) and R(150 uA) /
R(100 uA) within 0.45 % near 10 kOhm. The small bits take the large switch share
(eps 3-8 %), where it costs a fraction of an LSB; bits 0-5 are nmos-led (1.0-1.6 V), bits 6 and 7
(1.5-2.6 V at 100-150 uA) have pmos 0.6x and 2.2x the nmos. R_P from a least-squares fit of all
256 codes at tt. The equal-switch-share idea was dropped: at 10-50 um TGs the share is 1.5-8 %,
and the shares cannot be equal and small at once within the capacitance.

Result (schematic): range.sp step_max_pct tt 0.297, slow_cold 0.304, slow_hot 0.325, fast_cold
0.305, fast_hot 0.298, no clipped codes; cover 26.5 / 29.0 % at tt. trim.sp at tt: code 157 (the
range bench's code_10k), zt_err 0.12 %. drift at tt 1.11 % p-p (1.06 before). matrix_temp.sp at
tt: 407 / 670 / 888 fF at codes 0 / 157 / 255; loop.sp at tt, code 255: PM 48.8 deg.
matrix_lin.sp at slow_hot: R(150 uA) within 0.45 % of R(100 uA) near 10 kOhm (0.30 % before).

Left: the capacitance is 0.67-0.89 pF against 0.5 pF. With the hv TG at L = 0.45 um, R_TG times
its on capacitance is fixed (about 6 Ohm pF per TG half at 1.0 V, tt), so less TG capacitance
means more switch share and more drift; poly is another 190 fF. Mismatch (model/matrix.py,
R11 coefficients): sigma of the bit-7 and bit-6 weights 1.6 and 1.0 LSB against 0.15; the rhigh
pieces are 4 um long and 2-3 um wide, and 1000 um2 of rhigh for bit 7 would add about 150 fF.
