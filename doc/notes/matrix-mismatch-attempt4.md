# matrix: one mismatch sample at 0.401 % (step_mc, R11; attempt 4)

Seen (attempt-3 matrix, schematic): `signoff sim signoff/alnorm.toml range --corner tt`, 20
mismatch samples: 19 at or under 0.349 %, sample 13 at 0.4014 % at code 192, the bit-6 carry,
which model/matrix.py also gives as the weakest carry (2.7 sigma of room).
Cause: the bit-6 weight's sigma, 0.15 LSB, at the plan's limit, and R_N5 behind it at the
bit-5 carry above it.
Fix: the same resistances and piece lengths, more pieces: R_N6's rhigh in 11 pieces (was 8), R_P6's
in 7 (was 5), R_N5's in 4 (was 3), each piece as much wider (the heads keep their fraction, so the
corners do not move). About 140 fF more poly. model/matrix.py (mc_step_max, 200 draws with the
kit's mean): 0.5 % of draws above 0.4 %, the largest 0.409 %.
Result (same command, schematic): step_mc met, 20 samples from 0.302 to 0.353 %; step at tt
0.2967 %.
