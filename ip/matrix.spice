* matrix: 8-bit trimmable feedback resistor of Alnorm, A (summing node IIN, 1.0 V) to B (VOUT)
* Code 0 (every Gk low) is the highest resistance, 13.62 kOhm; code 255 is 7.75 kOhm (typ, 27 C).
* Gk = VDDA and GkB = 0 set bit k: its transmission gate (TG) closes and R drops by D_k.
*
* Structure (seed paper "Design and investigation of resistor matrix for active analog RC
* filters", translated title, sections 1-2), all branches series ones:
*   A -- [bit 0]..[bit 3] -- [bit 7] -- [bit 6] -- [bit 5] -- [bit 4] -- R_FIX -- B
*   bit k: R_Nk in the current path, R_Pk + TG across it; D_k = R_Nk^2/(R_Nk + R_Pk + R_TGk),
*   D_k = 2^k LSB, LSB = 23.0 Ohm (0.297 % of R at code 255).
* Every resistor is a composite rhigh (-2300 ppm/K) + rsil (+3100 ppm/K) with R_rsil/R_rhigh =
* 0.719 at 27 C, heads included (first-order cancellation centred on 42.5 C). Every rhigh piece is
* 4 um long so that the rhigh heads (80 Ohm um/W, not scaled by the process) are the same
* fraction of every resistor (2.9 %); rsil is 0.5 um wide (capacitance, squares budget).
* The low bits (small R_N, little voltage drop) sit next to A, then bit 7: every TG of bits 0..3
* and 7 sits at 1.0-1.2 V, where the TG is strongest and its resistance barely moves with code.
* Sizes from model/matrix.py (same numbers); TG estimate 2.0 kOhm um at 1.0 V, tt.
.subckt matrix A B G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS
* bit 0: D0 = 23.0 Ohm = 1 LSB; R_N0 = 249.9, R_P0 = 2133.9, R_TG ~ 335 Ohm at 1.0 V
XRN0H A rn0 VSS rhigh w=38.51u l=3.99u b=0
XRN0S rn0 x01 VSS rsil w=0.5u l=6.43u b=0
XMN0 A G0 tg0 VSS sg13_hv_nmos w=6u l=0.45u ng=1  ; small bit: weight R_N^2/(R_N+R_P+R_TG), R_P sized with R_TG at 1.0 V
XMP0 A G0B tg0 VDDA sg13_hv_pmos w=6u l=0.45u ng=1  ; pmos half, same W: carries the current at higher node voltages
XRP0H tg0 rp0 VSS rhigh w=4.51u l=3.93u b=0
XRP0S rp0 x01 VSS rsil w=0.5u l=64.92u b=0
* bit 1: D1 = 46.0 Ohm = 2 LSB; R_N1 = 299.9, R_P1 = 1317.5, R_TG ~ 340 Ohm at 1.0 V
XRN1H x01 rn1 VSS rhigh w=32.09u l=3.99u b=0
XRN1S rn1 x12 VSS rsil w=0.5u l=7.98u b=0
XMN1 x01 G1 tg1 VSS sg13_hv_nmos w=6u l=0.45u ng=1  ; small bit: weight R_N^2/(R_N+R_P+R_TG), R_P sized with R_TG at 1.0 V
XMP1 x01 G1B tg1 VDDA sg13_hv_pmos w=6u l=0.45u ng=1  ; pmos half, same W: carries the current at higher node voltages
XRP1H tg1 rp1 VSS rhigh w=7.31u l=3.96u b=0
XRP1S rp1 x12 VSS rsil w=0.5u l=39.57u b=0
* bit 2: D2 = 92.1 Ohm = 4 LSB; R_N2 = 400.1, R_P2 = 1079.5, R_TG ~ 259 Ohm at 1.0 V
XRN2H x12 rn2 VSS rhigh w=24.07u l=3.99u b=0
XRN2S rn2 x23 VSS rsil w=0.5u l=11.09u b=0
XMN2 x12 G2 tg2 VSS sg13_hv_nmos w=8u l=0.45u ng=1  ; small bit: weight R_N^2/(R_N+R_P+R_TG), R_P sized with R_TG at 1.0 V
XMP2 x12 G2B tg2 VDDA sg13_hv_pmos w=8u l=0.45u ng=1  ; pmos half, same W: carries the current at higher node voltages
XRP2H tg2 rp2 VSS rhigh w=8.91u l=3.96u b=0
XRP2S rp2 x23 VSS rsil w=0.5u l=32.21u b=0
* bit 3: D3 = 184.1 Ohm = 8 LSB; R_N3 = 600.1, R_P3 = 1223.6, R_TG ~ 133 Ohm at 1.1 V
XRN3H x23 rn3 VSS rhigh w=16.04u l=3.98u b=0
XRN3S rn3 x37 VSS rsil w=0.5u l=17.31u b=0
XMN3 x23 G3 tg3 VSS sg13_hv_nmos w=16u l=0.45u ng=2  ; small bit: weight R_N^2/(R_N+R_P+R_TG), R_P sized with R_TG at 1.0 V
XMP3 x23 G3B tg3 VDDA sg13_hv_pmos w=16u l=0.45u ng=2  ; pmos half, same W: carries the current at higher node voltages
XRP3H tg3 rp3 VSS rhigh w=7.87u l=3.96u b=0
XRP3S rp3 x37 VSS rsil w=0.5u l=36.69u b=0
* bit 7: D7 = 2943.0 Ohm = 128 LSB; R_N7 = 6098.1, R_P7 = 6515.7, R_TG ~ 22 Ohm at 1.1 V
XRN7H x37 rn7 VSS rhigh w=1.58u l=3.8u b=0  ; rhigh part of R_N7, 3.55 kOhm
XRN7S rn7 x76 VSS rsil w=0.5u l=188.2u b=0  ; rsil part of R_N7, 2.55 kOhm (ratio 0.719)
XMN7 x37 G7 tg7 VSS sg13_hv_nmos w=100u l=0.45u ng=10  ; MSB TG: ~22 Ohm at 1.1 V, 0.17 % of R_N7+R_P7
XMP7 x37 G7B tg7 VDDA sg13_hv_pmos w=100u l=0.45u ng=10  ; pmos half, same W: carries the current at higher node voltages
XRP7H tg7 rp7 VSS rhigh w=1.48u l=3.79u b=0
XRP7S rp7 x76 VSS rsil w=0.5u l=201.16u b=0
* bit 6: D6 = 1471.2 Ohm = 64 LSB; R_N6 = 3098.5, R_P6 = 3396.3, R_TG ~ 31 Ohm at 1.6 V
XRN6H x76 rn6 VSS rhigh w=3.11u l=3.9u b=0
XRN6S rn6 x65 VSS rsil w=0.5u l=94.98u b=0
XMN6 x76 G6 tg6 VSS sg13_hv_nmos w=100u l=0.45u ng=10  ; ~31 Ohm at 1.6 V
XMP6 x76 G6B tg6 VDDA sg13_hv_pmos w=100u l=0.45u ng=10  ; pmos half, same W: carries the current at higher node voltages
XRP6H tg6 rp6 VSS rhigh w=2.83u l=3.88u b=0
XRP6S rp6 x65 VSS rsil w=0.5u l=104.22u b=0
* bit 5: D5 = 736.1 Ohm = 32 LSB; R_N5 = 1600.2, R_P5 = 1809.6, R_TG ~ 69 Ohm at 1.8 V
XRN5H x65 rn5 VSS rhigh w=6.02u l=3.95u b=0
XRN5S rn5 x54 VSS rsil w=0.5u l=48.38u b=0
XMN5 x65 G5 tg5 VSS sg13_hv_nmos w=60u l=0.45u ng=6  ; ~69 Ohm at 1.8 V
XMP5 x65 G5B tg5 VDDA sg13_hv_pmos w=60u l=0.45u ng=6  ; pmos half, same W: carries the current at higher node voltages
XRP5H tg5 rp5 VSS rhigh w=5.32u l=3.94u b=0
XRP5S rp5 x54 VSS rsil w=0.5u l=54.89u b=0
* bit 4: D4 = 367.9 Ohm = 16 LSB; R_N4 = 1099.5, R_P4 = 2070.6, R_TG ~ 116 Ohm at 1.9 V
XRN4H x54 rn4 VSS rhigh w=8.75u l=3.96u b=0
XRN4S rn4 xfix VSS rsil w=0.5u l=32.84u b=0
XMN4 x54 G4 tg4 VSS sg13_hv_nmos w=40u l=0.45u ng=4  ; ~116 Ohm at 1.9 V; R_P4 > R_N4 dilutes it
XMP4 x54 G4B tg4 VDDA sg13_hv_pmos w=40u l=0.45u ng=4  ; pmos half, same W: carries the current at higher node voltages
XRP4H tg4 rp4 VSS rhigh w=4.65u l=3.93u b=0
XRP4S rp4 xfix VSS rsil w=0.5u l=63.04u b=0
* R_FIX = 173.4 Ohm
XRFH xfix rfix VSS rhigh w=55.47u l=3.99u b=0
XRFS rfix B VSS rsil w=0.5u l=4.05u b=0
* estimated wire load, removed once drawn
CW_a A VSS 5f
CW_b B VSS 5f
.ends matrix
