# matrix: low-bit weights short by 10-30 % at tt (first cut)

Seen: matrix_codes.sp at tt, first cut (chain A - bit 7 ... bit 0 - R_FIX - B): single-bit
weights w3 = 6.79, w2 = 2.80, w1 = 1.27, w0 = 0.71 LSB; DNL 3.7 LSB, largest step 0.85 %.
Cause: the small bits' TGs sat at the far end of the chain, at 1.8-2.3 V, where the TG
resistance is 3-4 times its 1.0 V value (matrix_tg.sp), and the sizing assumed 1.0-1.8 V.
D_k = R_Nk^2/(R_Nk + R_Pk + R_TG) fell with it.
Fix: the small bits (small R_N, little voltage drop) now sit next to A, ahead of bit 7, and their
TGs were widened (6/6/8/16 um); weights came back to 0.997/1.995/3.997/7.99 LSB; DNL 0.44 LSB.
Left: bits 5 and 4 (at 1.8-1.9 V) are still 0.3-0.45 LSB light. Trimming R_P4/R_P5 from the
measured single-bit weights made it worse (DNL 0.79), because the far TGs' resistance changes
with the code (node voltage moves with the bits above them); the fix needs TGs that do not see
the code, e.g. each TG placed at the low-voltage node of its section with a wider pmos.
