* matrix: 8-bit trimmable feedback resistor of Alnorm, A (summing node IIN, 1.0 V) to B (VOUT)
* Code 0 (every Gk low) is the highest resistance, 13.62 kOhm; code 255 is 7.76 kOhm (model/matrix.py,
* tt 27 C, 100 uA; range.sp on the schematic: 13.61 / 7.75 kOhm).
* Gk = VDDA and GkB = 0 set bit k: its transmission gate (TG) closes and R drops by D_k.
*
* Structure (seed paper "Design and investigation of resistor matrix for active analog RC
* filters", translated title, sections 1-2), all branches series ones, in ascending order:
*   A -- [bit 0] -- [bit 1] -- ... -- [bit 7] -- R_FIX -- B
*   bit k: R_Nk in the current path, R_Pk + TG across it; D_k = R_Nk^2/(R_Nk + R_Pk + R_TGk),
*   D_k = 2^k LSB, LSB = 23.0 Ohm (0.297 % of R at code 255).
* Why ascending (docs/notes/matrix-corner-steps-attempt2.md): a TG's node voltage depends only on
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
* fraction of every resistor; rsil is 0.5 um wide (capacitance, squares budget).
* Figures on the bit lines: tt, 27 C, 100 uA, model/matrix.py with these sizes; V = TG node voltage
* at the bit's carry code (every lower bit off); R_TG from the benches/blocks/matrix_tgw.sp tables.
* range.sp on the schematic: step_max_pct 0.297 tt, 0.304 slow_cold, 0.325 slow_hot, 0.305 fast_cold,
* 0.298 fast_hot; matrix_temp.sp at tt: 407 / 670 / 888 fF at codes 0 / 157 / 255.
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
* bit 2: D2 = 91.7 Ohm = 4 LSB; R_N2 = 671.8, R_P2 = 4035.9, R_TG ~ 216 Ohm at 1.08 V (eps 4.4 %)
XRN2H x12 rn2 VSS rhigh w=14.41u l=4u b=0  ; rhigh part of R_N2
XRN2S rn2 x23 VSS rsil w=0.5u l=19.54u b=0  ; rsil part, ratio 0.719
XMN2 x12 G2 tg2 VSS sg13_hv_nmos w=9.8u l=0.45u ng=1  ; nmos sets R_TG
XMP2 x12 G2B tg2 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP2H tg2 rp2 VSS rhigh w=2.46u l=4u b=0
XRP2S rp2 x23 VSS rsil w=0.5u l=124.06u b=0
* bit 3: D3 = 183.4 Ohm = 8 LSB; R_N3 = 979.6, R_P3 = 4082.3, R_TG ~ 171 Ohm at 1.14 V (eps 3.3 %)
XRN3H x23 rn3 VSS rhigh w=9.9u l=4u b=0  ; rhigh part of R_N3
XRN3S rn3 x34 VSS rsil w=0.5u l=29.1u b=0  ; rsil part, ratio 0.719
XMN3 x23 G3 tg3 VSS sg13_hv_nmos w=12.9u l=0.45u ng=2  ; nmos sets R_TG
XMP3 x23 G3B tg3 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP3H tg3 rp3 VSS rhigh w=2.44u l=4u b=0
XRP3S rp3 x34 VSS rsil w=0.5u l=125.5u b=0
* bit 4: D4 = 366.8 Ohm = 16 LSB; R_N4 = 1317.5, R_P4 = 3314.1, R_TG ~ 100 Ohm at 1.24 V (eps 2.1 %)
XRN4H x34 rn4 VSS rhigh w=7.38u l=4u b=0  ; rhigh part of R_N4
XRN4S rn4 x45 VSS rsil w=0.5u l=39.6u b=0  ; rsil part, ratio 0.719
XMN4 x34 G4 tg4 VSS sg13_hv_nmos w=23.6u l=0.45u ng=3  ; nmos sets R_TG
XMP4 x34 G4B tg4 VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XRP4H tg4 rp4 VSS rhigh w=2.98u l=4u b=0
XRP4S rp4 x45 VSS rsil w=0.5u l=101.63u b=0
* bit 5: D5 = 733.9 Ohm = 32 LSB; R_N5 = 1510.4, R_P5 = 1549.9, R_TG ~ 48 Ohm at 1.37 V (eps 1.5 %)
XRN5H x45 rn5 VSS rhigh w=6.45u l=4u b=0  ; rhigh part of R_N5
XRN5S rn5 x56 VSS rsil w=0.5u l=45.59u b=0  ; rsil part, ratio 0.719
XMN5 x45 G5 tg5 VSS sg13_hv_nmos w=54.9u l=0.45u ng=6  ; widest nmos: large D_5 with a short R_P5 (little voltage for bits 6-7)
XMP5 x45 G5B tg5 VDDA sg13_hv_pmos w=2.2u l=0.45u ng=1
XRP5H tg5 rp5 VSS rhigh w=6.29u l=4u b=0
XRP5S rp5 x56 VSS rsil w=0.5u l=46.82u b=0
* bit 6: D6 = 1468.4 Ohm = 64 LSB; R_N6 = 3779.5, R_P6 = 5810.6, R_TG ~ 138 Ohm at 1.53 V (eps 1.4 %)
XRN6H x56 rn6 VSS rhigh w=2.62u l=4u b=0  ; rhigh part of R_N6
XRN6S rn6 x67 VSS rsil w=0.5u l=116.1u b=0  ; rsil part, ratio 0.719
XMN6 x56 G6 tg6 VSS sg13_hv_nmos w=21.4u l=0.45u ng=3  ; pmos 0.6x: node reaches 1.9 V at 150 uA, slow
XMP6 x56 G6B tg6 VDDA sg13_hv_pmos w=13.5u l=0.45u ng=2
XRP6H tg6 rp6 VSS rhigh w=1.73u l=4u b=0
XRP6S rp6 x67 VSS rsil w=0.5u l=179.21u b=0
* bit 7: D7 = 2939.0 Ohm = 128 LSB; R_N7 = 4260.4, R_P7 = 1778.9, R_TG ~ 137 Ohm at 1.90 V (eps 2.2 %)
XRN7H x67 rn7 VSS rhigh w=2.34u l=4u b=0  ; rhigh part of R_N7
XRN7S rn7 xfix VSS rsil w=0.5u l=131.04u b=0  ; rsil part, ratio 0.719
XMN7 x67 G7 tg7 VSS sg13_hv_nmos w=23.1u l=0.45u ng=3  ; pmos 2.2x: node 1.9-2.6 V, where the nmos is off
XMP7 x67 G7B tg7 VDDA sg13_hv_pmos w=51.1u l=0.45u ng=6
XRP7H tg7 rp7 VSS rhigh w=5.49u l=4u b=0
XRP7S rp7 xfix VSS rsil w=0.5u l=53.93u b=0
* R_FIX = 325.1 Ohm: the rest of R(code 0) = 13.62 kOhm
XRFH xfix rfix VSS rhigh w=29.69u l=4u b=0
XRFS rfix B VSS rsil w=0.5u l=8.77u b=0
* estimated wire load, removed once drawn
CW_a A VSS 5f
CW_b B VSS 5f
.ends matrix
