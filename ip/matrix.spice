* matrix: 8-bit trimmable feedback resistor of the Alnorm TIA
.subckt matrix A B G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS
* every resistor: rhigh in series with rsil, R_rsil / R_rhigh = 0.719 at 27 C with the heads, so
* first-order drift cancels at about 42.5 C; every rhigh piece 4 um long, so the heads are the same
* fraction of each resistor; n pieces in series, each its own instance, n times as wide: sigma / n
* fixed parallel resistor R_L = 95.0 kOhm: compresses the steps towards code 0 smoothly; its
* mismatch scales R, not a step, so its rhigh is narrow
XRLH1 A rl_1 VSS rhigh w=0.585u l=4u b=0
XRLH2 rl_1 rl_2 VSS rhigh w=0.585u l=4u b=0
XRLH3 rl_2 rl_3 VSS rhigh w=0.585u l=4u b=0
XRLH4 rl_3 rl_4 VSS rhigh w=0.585u l=4u b=0
XRLH5 rl_4 rl_5 VSS rhigh w=0.585u l=4u b=0
XRLS1 rl_5 rl_6 VSS rsil w=0.5u l=146.25u b=0  ; 20 pieces of 146 um: rsil part, ratio 0.719
XRLS2 rl_6 rl_7 VSS rsil w=0.5u l=146.25u b=0
XRLS3 rl_7 rl_8 VSS rsil w=0.5u l=146.25u b=0
XRLS4 rl_8 rl_9 VSS rsil w=0.5u l=146.25u b=0
XRLS5 rl_9 rl_10 VSS rsil w=0.5u l=146.25u b=0
XRLS6 rl_10 rl_11 VSS rsil w=0.5u l=146.25u b=0
XRLS7 rl_11 rl_12 VSS rsil w=0.5u l=146.25u b=0
XRLS8 rl_12 rl_13 VSS rsil w=0.5u l=146.25u b=0
XRLS9 rl_13 rl_14 VSS rsil w=0.5u l=146.25u b=0
XRLS10 rl_14 rl_15 VSS rsil w=0.5u l=146.25u b=0
XRLS11 rl_15 rl_16 VSS rsil w=0.5u l=146.25u b=0
XRLS12 rl_16 rl_17 VSS rsil w=0.5u l=146.25u b=0
XRLS13 rl_17 rl_18 VSS rsil w=0.5u l=146.25u b=0
XRLS14 rl_18 rl_19 VSS rsil w=0.5u l=146.25u b=0
XRLS15 rl_19 rl_20 VSS rsil w=0.5u l=146.25u b=0
XRLS16 rl_20 rl_21 VSS rsil w=0.5u l=146.25u b=0
XRLS17 rl_21 rl_22 VSS rsil w=0.5u l=146.25u b=0
XRLS18 rl_22 rl_23 VSS rsil w=0.5u l=146.25u b=0
XRLS19 rl_23 rl_24 VSS rsil w=0.5u l=146.25u b=0
XRLS20 rl_24 xfix VSS rsil w=0.5u l=146.25u b=0
* bit 0: D0 = 20.3 Ohm = 1 LSB; R_N0 = 423.8, R_P0 = 5650.9, R_TG ~ 480 Ohm at 1.00 V (eps 7.3 %)
XRN0H A rn0 VSS rhigh w=22.795u l=4u b=0  ; rhigh part of R_N0
XRN0S rn0 x01 VSS rsil w=0.5u l=11.83u b=0  ; rsil part, ratio 0.719
XMN0 A G0 tg0 VSS sg13_hv_nmos w=4.2u l=0.45u ng=1  ; nmos sets R_TG; pmos minimum, never conducts below 1.2 V
XMP0 A G0B tg0 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP0H tg0 rp0 VSS rhigh w=1.78u l=4u b=0
XRP0S rp0 x01 VSS rsil w=0.5u l=174.34u b=0
* bit 1: D1 = 40.7 Ohm = 2 LSB; R_N1 = 466.8, R_P1 = 3365.3, R_TG ~ 146 Ohm at 1.04 V (eps 3.7 %)
XRN1H x01 rn1 VSS rhigh w=20.705u l=4u b=0  ; rhigh part of R_N1
XRN1S rn1 x12 VSS rsil w=0.5u l=13.17u b=0  ; rsil part, ratio 0.719
XMN1 x01 G1 tg1 VSS sg13_hv_nmos w=14.1u l=0.45u ng=2  ; nmos sets R_TG
XMP1 x01 G1B tg1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XRP1H tg1 rp1 VSS rhigh w=2.94u l=4u b=0
XRP1S rp1 x12 VSS rsil w=0.5u l=103.21u b=0
* bit 2: D2 = 81.3 Ohm = 4 LSB; R_N2 = 771.2, R_P2 = 4447.8, R_TG ~ 216 Ohm at 1.08 V (eps 4.0 %); sigma 0.033 LSB
XRN2H x12 rn2 VSS rhigh w=12.56u l=4u b=0  ; rhigh part of R_N2
XRN2S rn2 x23 VSS rsil w=0.5u l=22.63u b=0  ; rsil part, ratio 0.719
XMN2 x12 G2 tg2 VSS sg13_hv_nmos w=9.8u l=0.45u ng=1  ; nmos sets R_TG
XMP2 x12 G2B tg2 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP2H1 tg2 rp2_1 VSS rhigh w=6.565u l=4u b=0  ; 3 pieces: R_P2 sigma 0.33 %
XRP2H2 rp2_1 rp2_2 VSS rhigh w=6.565u l=4u b=0
XRP2H3 rp2_2 rp2 VSS rhigh w=6.565u l=4u b=0
XRP2S rp2 x23 VSS rsil w=0.5u l=136.75u b=0
* bit 3: D3 = 163.2 Ohm = 8 LSB; R_N3 = 1125.0, R_P3 = 4472.6, R_TG ~ 171 Ohm at 1.14 V (eps 3.0 %); sigma 0.069 LSB
XRN3H x23 rn3 VSS rhigh w=8.635u l=4u b=0  ; rhigh part of R_N3
XRN3S1 rn3 rn3_s1 VSS rsil w=1.02u l=33.6u b=0  ; rsil in 2 pieces 1.02 um wide (rsil part, ratio 0.719)
XRN3S2 rn3_s1 x34 VSS rsil w=1.02u l=33.6u b=0
XMN3 x23 G3 tg3 VSS sg13_hv_nmos w=12.9u l=0.45u ng=2  ; nmos sets R_TG
XMP3 x23 G3B tg3 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XRP3H1 tg3 rp3_1 VSS rhigh w=6.54u l=4u b=0  ; 3 pieces: R_P3 sigma 0.33 %
XRP3H2 rp3_1 rp3_2 VSS rhigh w=6.54u l=4u b=0
XRP3H3 rp3_2 rp3 VSS rhigh w=6.54u l=4u b=0
XRP3S rp3 x34 VSS rsil w=0.5u l=137.76u b=0
* bit 4: D4 = 326.8 Ohm = 16 LSB; R_N4 = 1513.4, R_P4 = 3609.3, R_TG ~ 100 Ohm at 1.24 V (eps 1.9 %); sigma 0.078 LSB
XRN4H1 x34 rn4_1 VSS rhigh w=12.8u l=4u b=0  ; 2 pieces: rhigh part of R_N4
XRN4H2 rn4_1 rn4 VSS rhigh w=12.8u l=4u b=0
XRN4S1 rn4 rn4_s1 VSS rsil w=1.02u l=45.66u b=0  ; rsil in 2 pieces (rsil part, ratio 0.719)
XRN4S2 rn4_s1 x45 VSS rsil w=1.02u l=45.66u b=0
XMN4 x34 G4 tg4 VSS sg13_hv_nmos w=23.6u l=0.45u ng=3  ; nmos sets R_TG
XMP4 x34 G4B tg4 VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XRP4H1 tg4 rp4_1 VSS rhigh w=10.74u l=4u b=0  ; 4 pieces: R_P4 sigma 0.24 %
XRP4H2 rp4_1 rp4_2 VSS rhigh w=10.74u l=4u b=0
XRP4H3 rp4_2 rp4_3 VSS rhigh w=10.74u l=4u b=0
XRP4H4 rp4_3 rp4 VSS rhigh w=10.74u l=4u b=0
XRP4S rp4 x45 VSS rsil w=0.5u l=110.75u b=0
* bit 5: D5 = 655.8 Ohm = 32 LSB; R_N5 = 1733.6, R_P5 = 1647.1, R_TG ~ 48 Ohm at 1.37 V (eps 1.4 %); sigma 0.087 LSB
XRN5H1 x45 rn5_1 VSS rhigh w=22.3u l=4u b=0  ; 4 pieces: R_N5 sigma 0.16 % (rhigh part of R_N5)
XRN5H2 rn5_1 rn5_2 VSS rhigh w=22.3u l=4u b=0
XRN5H3 rn5_2 rn5_3 VSS rhigh w=22.3u l=4u b=0
XRN5H4 rn5_3 rn5 VSS rhigh w=22.3u l=4u b=0
XRN5S1 rn5 rn5_s1 VSS rsil w=1.02u l=52.54u b=0  ; rsil in 2 pieces (rsil part, ratio 0.719)
XRN5S2 rn5_s1 x56 VSS rsil w=1.02u l=52.54u b=0
XMN5 x45 G5 tg5 VSS sg13_hv_nmos w=54.9u l=0.45u ng=6  ; widest nmos: large D_5 with a short R_P5 (little voltage for bits 6-7)
XMP5 x45 G5B tg5 VDDA sg13_hv_pmos w=2.2u l=0.45u ng=1
XRP5H1 tg5 rp5_1 VSS rhigh w=11.77u l=4u b=0  ; 2 pieces: R_P5 sigma 0.33 %
XRP5H2 rp5_1 rp5 VSS rhigh w=11.77u l=4u b=0
XRP5S rp5 x56 VSS rsil w=0.5u l=49.85u b=0
* bit 6: D6 = 1324.1 Ohm = 64 LSB; R_N6 = 4341.4, R_P6 = 6255.8, R_TG ~ 139 Ohm at 1.53 V (eps 1.3 %); sigma 0.112 LSB
XRN6H1 x56 rn6_1 VSS rhigh w=24.455u l=4u b=0  ; 11 pieces: R_N6 sigma 0.09 % (rhigh part of R_N6)
XRN6H2 rn6_1 rn6_2 VSS rhigh w=24.455u l=4u b=0
XRN6H3 rn6_2 rn6_3 VSS rhigh w=24.455u l=4u b=0
XRN6H4 rn6_3 rn6_4 VSS rhigh w=24.455u l=4u b=0
XRN6H5 rn6_4 rn6_5 VSS rhigh w=24.455u l=4u b=0
XRN6H6 rn6_5 rn6_6 VSS rhigh w=24.455u l=4u b=0
XRN6H7 rn6_6 rn6_7 VSS rhigh w=24.455u l=4u b=0
XRN6H8 rn6_7 rn6_8 VSS rhigh w=24.455u l=4u b=0
XRN6H9 rn6_8 rn6_9 VSS rhigh w=24.455u l=4u b=0
XRN6H10 rn6_9 rn6_10 VSS rhigh w=24.455u l=4u b=0
XRN6H11 rn6_10 rn6 VSS rhigh w=24.455u l=4u b=0
XRN6S1 rn6 rn6_s1 VSS rsil w=1.02u l=133.49u b=0  ; rsil in 2 pieces 1.02 um wide (rsil part, ratio 0.719)
XRN6S2 rn6_s1 x67 VSS rsil w=1.02u l=133.49u b=0
XMN6 x56 G6 tg6 VSS sg13_hv_nmos w=21.4u l=0.45u ng=3  ; pmos 0.6x: node reaches 1.9 V at 150 uA, slow
XMP6 x56 G6B tg6 VDDA sg13_hv_pmos w=13.5u l=0.45u ng=2
XRP6H1 tg6 rp6_1 VSS rhigh w=10.85u l=4u b=0  ; 7 pieces: R_P6 sigma 0.18 %
XRP6H2 rp6_1 rp6_2 VSS rhigh w=10.85u l=4u b=0
XRP6H3 rp6_2 rp6_3 VSS rhigh w=10.85u l=4u b=0
XRP6H4 rp6_3 rp6_4 VSS rhigh w=10.85u l=4u b=0
XRP6H5 rp6_4 rp6_5 VSS rhigh w=10.85u l=4u b=0
XRP6H6 rp6_5 rp6_6 VSS rhigh w=10.85u l=4u b=0
XRP6H7 rp6_6 rp6 VSS rhigh w=10.85u l=4u b=0
XRP6S rp6 x67 VSS rsil w=0.5u l=193.03u b=0
* bit 7: D7 = 2688.5 Ohm = 128 LSB; R_N7 = 4888.4, R_P7 = 1786.2, R_TG ~ 139 Ohm at 1.92 V (eps 2.0 %); sigma 0.250 LSB
XRN7H1 x67 rn7_1 VSS rhigh w=17.81u l=4u b=0  ; 9 pieces: R_N7 sigma 0.14 % (rhigh part of R_N7)
XRN7H2 rn7_1 rn7_2 VSS rhigh w=17.81u l=4u b=0
XRN7H3 rn7_2 rn7_3 VSS rhigh w=17.81u l=4u b=0
XRN7H4 rn7_3 rn7_4 VSS rhigh w=17.81u l=4u b=0
XRN7H5 rn7_4 rn7_5 VSS rhigh w=17.81u l=4u b=0
XRN7H6 rn7_5 rn7_6 VSS rhigh w=17.81u l=4u b=0
XRN7H7 rn7_6 rn7_7 VSS rhigh w=17.81u l=4u b=0
XRN7H8 rn7_7 rn7_8 VSS rhigh w=17.81u l=4u b=0
XRN7H9 rn7_8 rn7 VSS rhigh w=17.81u l=4u b=0
XRN7S rn7 xfix VSS rsil w=0.5u l=150.65u b=0  ; rsil part, ratio 0.719
XMN7 x67 G7 tg7 VSS sg13_hv_nmos w=23.1u l=0.45u ng=3  ; pmos 2.2x: node 1.9-2.6 V, where the nmos is off
XMP7 x67 G7B tg7 VDDA sg13_hv_pmos w=51.1u l=0.45u ng=6
XRP7H1 tg7 rp7_1 VSS rhigh w=10.855u l=4u b=0  ; 2 pieces: R_P7 sigma 0.34 %
XRP7H2 rp7_1 rp7 VSS rhigh w=10.855u l=4u b=0
XRP7S rp7 xfix VSS rsil w=0.5u l=54.16u b=0
* fixed series resistor R_FIX = 300 Ohm
XRFH xfix rfix VSS rhigh w=32.175u l=4u b=0
XRFS rfix B VSS rsil w=0.5u l=7.99u b=0
.ends matrix
