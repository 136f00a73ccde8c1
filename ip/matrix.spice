* matrix: 8-bit trimmable feedback resistor of Alnorm, A (summing node IIN, 1.0 V) to B (VOUT)
* Code 0 (every Gk low) is the highest resistance, 13.62 kOhm; code 255 is 7.76 kOhm (model/matrix.py,
* tt 27 C, 100 uA; range.sp on the schematic: 13.62 / 7.76 kOhm).
* Gk = VDDA and GkB = 0 set bit k: its transmission gate (TG) closes and R drops by D_k.
*
* Structure (seed paper "Design and investigation of resistor matrix for active analog RC
* filters", translated title, sections 1-2), all branches series ones, in ascending order:
*   A -- [bit 0] -- [bit 1] -- ... -- [bit 7] -- R_FIX -- B
*   bit k: R_Nk in the current path, R_Pk + TG across it; D_k = R_Nk^2/(R_Nk + R_Pk + R_TGk),
*   D_k = 2^k LSB, LSB = 23.0 Ohm (0.297 % of R at code 255).
* Why ascending (doc/notes/matrix-corner-steps-attempt2.md): a TG's node voltage depends only on
* the bits below it, so at each carry 2^k - 1 -> 2^k the weight of bit k is taken with every lower
* bit off, the state it was sized in; the lower bits only stretch the steps above them smoothly.
* TGs are narrow (capacitance: channel 3.0 fF/um nmos, 2.8 fF/um pmos when on, matrix_tgw.sp), so
* each TG's share eps_k = R_TG/(R_N + R_P + R_TG) is 1.4-8 %, largest on the small bits where it
* costs least; widths and R_N split from model/matrix.py with the step at every corner, the switch
* share at code 157 (drift) and R(150 uA)/R(100 uA) near 10 kOhm (linearity) as limits.
* Bits 0-5 sit at 1.0-1.6 V where the nmos carries the current (pmos at minimum-ish width); bits 6
* and 7 sit at 1.5-2.6 V (100-150 uA), so their pmos is 0.6x / 2.2x the nmos.
* Every resistor is a composite rhigh (-2300 ppm/K) + rsil (+3100 ppm/K) with R_rsil/R_rhigh =
* 0.719 at 27 C, heads included (first-order cancellation centred on 42.5 C). Every rhigh piece is
* 4 um long so that the rhigh heads (80 Ohm um/W, not scaled by the process) are the same
* fraction of every resistor; rsil is 0.5 um wide (capacitance, squares budget), or 1.02 um in two
* pieces of the same length where its mismatch counts (bits 3-6).
* Mismatch (doc/notes/matrix-mismatch-attempt3.md): a weight moves with R_N about 1.3-1.7 times and
* with R_P 0.3-0.7 times, and the kit draws each rhigh piece with sigma 5 %um/sqrt(W L) (rsil 1.2 %um,
* plus 0.01 um^1.5 on W and L) and a mean of +1 sigma (benches/blocks/matrix_rmc.sp at tt). So the rhigh
* and rsil parts of bits 2-7 are series pieces of the same length as before (the heads stay the same
* fraction, the corners do not move), each piece its own instance: n pieces are n times as wide,
* n^2 the area, sigma / n. Pieces chosen in model/matrix.py for the most fall per fF of the share of
* mismatch draws with a step above 0.4 %; weight sigma (model, tt) on each bit line.
* Figures on the bit lines: tt, 27 C, 100 uA, model/matrix.py with these sizes; V = TG node voltage
* at the bit's carry code (every lower bit off); R_TG from the benches/blocks/matrix_tgw.sp tables.
* range.sp on the schematic: step_max_pct 0.297 tt, 0.304 slow_cold, 0.326 slow_hot, 0.305 fast_cold,
* 0.297 fast_hot; matrix_temp.sp at tt on the schematic: 738 / 1001 / 1219 fF at codes 0 / 157 / 255
* (the mismatch pieces add about 330 fF of poly). range.sp at tt, 20 mismatch samples, schematic:
* step_max_pct 0.301-0.349 in 18, 0.401 in sample 13 (bit-6 carry), and sample 10's 0.445 % is a
* non-converged sweep point, not mismatch (doc/notes/matrix-mismatch-attempt3.md).
.subckt matrix A B G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS
* bit 0: D0 = 22.9 Ohm = 1 LSB; R_N0 = 369.1, R_P0 = 5093.6, R_TG ~ 480 Ohm at 1.00 V (eps 8.1 %)
XRN0H A rn0 VSS rhigh w=26.16u l=4u b=0  ; rhigh part of R_N0
XRN0S rn0 x01 VSS rsil w=0.5u l=10.13u b=0  ; rsil part, ratio 0.719
XMN0 A G0 tg0 VSS sg13_hv_nmos w=4.2u l=0.45u ng=1  ; nmos sets R_TG; pmos minimum, never conducts below 1.2 V
XMP0 A G0B tg0 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP0H tg0 rp0 VSS rhigh w=1.97u l=4u b=0
XRP0S rp0 x01 VSS rsil w=0.5u l=156.93u b=0
* bit 1: D1 = 45.8 Ohm = 2 LSB; R_N1 = 406.6, R_P1 = 3053.3, R_TG ~ 146 Ohm at 1.04 V (eps 4.1 %)
XRN1H x01 rn1 VSS rhigh w=23.76u l=4u b=0  ; rhigh part of R_N1
XRN1S rn1 x12 VSS rsil w=0.5u l=11.3u b=0  ; rsil part, ratio 0.719
XMN1 x01 G1 tg1 VSS sg13_hv_nmos w=14.1u l=0.45u ng=2  ; nmos sets R_TG
XMP1 x01 G1B tg1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XRP1H tg1 rp1 VSS rhigh w=3.23u l=4u b=0
XRP1S rp1 x12 VSS rsil w=0.5u l=93.53u b=0
* bit 2: D2 = 91.7 Ohm = 4 LSB; R_N2 = 671.8, R_P2 = 4035.9, R_TG ~ 216 Ohm at 1.08 V (eps 4.4 %); sigma 0.034 LSB
XRN2H x12 rn2 VSS rhigh w=14.41u l=4u b=0  ; rhigh part of R_N2
XRN2S rn2 x23 VSS rsil w=0.5u l=19.54u b=0  ; rsil part, ratio 0.719
XMN2 x12 G2 tg2 VSS sg13_hv_nmos w=9.8u l=0.45u ng=1  ; nmos sets R_TG
XMP2 x12 G2B tg2 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP2H1 tg2 rp2_1 VSS rhigh w=7.224u l=4u b=0  ; 3 pieces: R_P2 sigma 0.32 %
XRP2H2 rp2_1 rp2_2 VSS rhigh w=7.224u l=4u b=0
XRP2H3 rp2_2 rp2 VSS rhigh w=7.224u l=4u b=0
XRP2S rp2 x23 VSS rsil w=0.5u l=124.06u b=0
* bit 3: D3 = 183.4 Ohm = 8 LSB; R_N3 = 979.6, R_P3 = 4082.3, R_TG ~ 171 Ohm at 1.14 V (eps 3.3 %); sigma 0.069 LSB
XRN3H x23 rn3 VSS rhigh w=9.9u l=4u b=0  ; rhigh part of R_N3
XRN3S1 rn3 rn3_s1 VSS rsil w=1.019u l=29.1u b=0  ; rsil in 2 pieces of 29.1 um, 1.02 um wide (rsil part, ratio 0.719)
XRN3S2 rn3_s1 x34 VSS rsil w=1.019u l=29.1u b=0
XMN3 x23 G3 tg3 VSS sg13_hv_nmos w=12.9u l=0.45u ng=2  ; nmos sets R_TG
XMP3 x23 G3B tg3 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP3H1 tg3 rp3_1 VSS rhigh w=7.164u l=4u b=0  ; 3 pieces: R_P3 sigma 0.32 %
XRP3H2 rp3_1 rp3_2 VSS rhigh w=7.164u l=4u b=0
XRP3H3 rp3_2 rp3 VSS rhigh w=7.164u l=4u b=0
XRP3S rp3 x34 VSS rsil w=0.5u l=125.5u b=0
* bit 4: D4 = 366.8 Ohm = 16 LSB; R_N4 = 1317.5, R_P4 = 3314.1, R_TG ~ 100 Ohm at 1.24 V (eps 2.1 %); sigma 0.079 LSB
XRN4H1 x34 rn4_1 VSS rhigh w=14.682u l=4u b=0  ; 2 pieces (rhigh 118 um2): R_N4 sigma 0.27 % (rhigh part of R_N4)
XRN4H2 rn4_1 rn4 VSS rhigh w=14.682u l=4u b=0
XRN4S1 rn4 rn4_s1 VSS rsil w=1.019u l=39.6u b=0  ; rsil in 2 pieces (rsil part, ratio 0.719)
XRN4S2 rn4_s1 x45 VSS rsil w=1.019u l=39.6u b=0
XMN4 x34 G4 tg4 VSS sg13_hv_nmos w=23.6u l=0.45u ng=3  ; nmos sets R_TG
XMP4 x34 G4B tg4 VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XRP4H1 tg4 rp4_1 VSS rhigh w=11.686u l=4u b=0  ; 4 pieces: R_P4 sigma 0.23 %
XRP4H2 rp4_1 rp4_2 VSS rhigh w=11.686u l=4u b=0
XRP4H3 rp4_2 rp4_3 VSS rhigh w=11.686u l=4u b=0
XRP4H4 rp4_3 rp4 VSS rhigh w=11.686u l=4u b=0
XRP4S rp4 x45 VSS rsil w=0.5u l=101.63u b=0
* bit 5: D5 = 733.9 Ohm = 32 LSB; R_N5 = 1510.4, R_P5 = 1549.9, R_TG ~ 48 Ohm at 1.37 V (eps 1.5 %); sigma 0.109 LSB
XRN5H1 x45 rn5_1 VSS rhigh w=25.592u l=4u b=0  ; 4 pieces (410 um2): R_N5 sigma about 0.15 % (rhigh part of R_N5); attempt 4: 3 -> 4 for step_mc
XRN5H2 rn5_1 rn5_2 VSS rhigh w=25.592u l=4u b=0
XRN5H3 rn5_2 rn5_3 VSS rhigh w=25.592u l=4u b=0
XRN5H4 rn5_3 rn5 VSS rhigh w=25.592u l=4u b=0
XRN5S1 rn5 rn5_s1 VSS rsil w=1.019u l=45.59u b=0  ; rsil in 2 pieces (rsil part, ratio 0.719)
XRN5S2 rn5_s1 x56 VSS rsil w=1.019u l=45.59u b=0
XMN5 x45 G5 tg5 VSS sg13_hv_nmos w=54.9u l=0.45u ng=6  ; widest nmos: large D_5 with a short R_P5 (little voltage for bits 6-7)
XMP5 x45 G5B tg5 VDDA sg13_hv_pmos w=2.2u l=0.45u ng=1
XRP5H1 tg5 rp5_1 VSS rhigh w=12.502u l=4u b=0  ; 2 pieces: R_P5 sigma 0.32 %
XRP5H2 rp5_1 rp5 VSS rhigh w=12.502u l=4u b=0
XRP5S rp5 x56 VSS rsil w=0.5u l=46.82u b=0
* bit 6: D6 = 1468.4 Ohm = 64 LSB; R_N6 = 3779.5, R_P6 = 5810.6, R_TG ~ 138 Ohm at 1.53 V (eps 1.4 %); sigma 0.152 LSB
XRN6H1 x56 rn6_1 VSS rhigh w=28.069u l=4u b=0  ; 11 pieces (1235 um2): R_N6 sigma about 0.09 %, weight 1.6x (rhigh part of R_N6); attempt 4: 8 -> 11 for step_mc
XRN6H2 rn6_1 rn6_2 VSS rhigh w=28.069u l=4u b=0
XRN6H3 rn6_2 rn6_3 VSS rhigh w=28.069u l=4u b=0
XRN6H4 rn6_3 rn6_4 VSS rhigh w=28.069u l=4u b=0
XRN6H5 rn6_4 rn6_5 VSS rhigh w=28.069u l=4u b=0
XRN6H6 rn6_5 rn6_6 VSS rhigh w=28.069u l=4u b=0
XRN6H7 rn6_6 rn6_7 VSS rhigh w=28.069u l=4u b=0
XRN6H8 rn6_7 rn6_8 VSS rhigh w=28.069u l=4u b=0
XRN6H9 rn6_8 rn6_9 VSS rhigh w=28.069u l=4u b=0
XRN6H10 rn6_9 rn6_10 VSS rhigh w=28.069u l=4u b=0
XRN6H11 rn6_10 rn6 VSS rhigh w=28.069u l=4u b=0
XRN6S1 rn6 rn6_s1 VSS rsil w=1.02u l=116.1u b=0  ; rsil in 2 pieces of 116.1 um, 1.02 um wide (rsil part, ratio 0.719)
XRN6S2 rn6_s1 x67 VSS rsil w=1.02u l=116.1u b=0
XMN6 x56 G6 tg6 VSS sg13_hv_nmos w=21.4u l=0.45u ng=3  ; pmos 0.6x: node reaches 1.9 V at 150 uA, slow
XMP6 x56 G6B tg6 VDDA sg13_hv_pmos w=13.5u l=0.45u ng=2
XRP6H1 tg6 rp6_1 VSS rhigh w=11.673u l=4u b=0  ; 7 pieces (327 um2): R_P6 sigma about 0.17 %; attempt 4: 5 -> 7 for step_mc
XRP6H2 rp6_1 rp6_2 VSS rhigh w=11.673u l=4u b=0
XRP6H3 rp6_2 rp6_3 VSS rhigh w=11.673u l=4u b=0
XRP6H4 rp6_3 rp6_4 VSS rhigh w=11.673u l=4u b=0
XRP6H5 rp6_4 rp6_5 VSS rhigh w=11.673u l=4u b=0
XRP6H6 rp6_5 rp6_6 VSS rhigh w=11.673u l=4u b=0
XRP6H7 rp6_6 rp6 VSS rhigh w=11.673u l=4u b=0
XRP6S rp6 x67 VSS rsil w=0.5u l=179.21u b=0
* bit 7: D7 = 2939.0 Ohm = 128 LSB; R_N7 = 4260.4, R_P7 = 1778.9, R_TG ~ 137 Ohm at 1.90 V (eps 2.2 %); sigma 0.265 LSB
XRN7H1 x67 rn7_1 VSS rhigh w=20.436u l=4u b=0  ; 9 pieces (736 um2): R_N7 sigma 0.14 %, weight 1.3x (rhigh part of R_N7)
XRN7H2 rn7_1 rn7_2 VSS rhigh w=20.436u l=4u b=0
XRN7H3 rn7_2 rn7_3 VSS rhigh w=20.436u l=4u b=0
XRN7H4 rn7_3 rn7_4 VSS rhigh w=20.436u l=4u b=0
XRN7H5 rn7_4 rn7_5 VSS rhigh w=20.436u l=4u b=0
XRN7H6 rn7_5 rn7_6 VSS rhigh w=20.436u l=4u b=0
XRN7H7 rn7_6 rn7_7 VSS rhigh w=20.436u l=4u b=0
XRN7H8 rn7_7 rn7_8 VSS rhigh w=20.436u l=4u b=0
XRN7H9 rn7_8 rn7 VSS rhigh w=20.436u l=4u b=0
XRN7S rn7 xfix VSS rsil w=0.5u l=131.04u b=0  ; rsil part, ratio 0.719
XMN7 x67 G7 tg7 VSS sg13_hv_nmos w=23.1u l=0.45u ng=3  ; pmos 2.2x: node 1.9-2.6 V, where the nmos is off
XMP7 x67 G7B tg7 VDDA sg13_hv_pmos w=51.1u l=0.45u ng=6
XRP7H1 tg7 rp7_1 VSS rhigh w=10.902u l=4u b=0  ; 2 pieces: R_P7 sigma 0.34 %, weight 0.3x
XRP7H2 rp7_1 rp7 VSS rhigh w=10.902u l=4u b=0
XRP7S rp7 xfix VSS rsil w=0.5u l=53.93u b=0
* R_FIX = 325.1 Ohm: the rest of R(code 0) = 13.62 kOhm
XRFH xfix rfix VSS rhigh w=29.69u l=4u b=0
XRFS rfix B VSS rsil w=0.5u l=8.77u b=0
* estimated wire load, removed once drawn
CW_a A VSS 5f
CW_b B VSS 5f
.ends matrix
