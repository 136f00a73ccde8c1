* divider: range 2's current divider of the Alnorm TIA, ahead of the summing node
.subckt divider P S VCMB RG RGB VDDA VSS cs2_w=31.6u

* R_a: units 1 and 2 (1000 Ohm), P to TG_a
* unit: rhigh 2 x 38.583u/4u (145.4 Ohm each) + rsil 1u/29.17u (209.2 Ohm): 500 Ohm at tt
* rhigh 309 um2 a unit: sigma(R_a) 0.13 %, sigma of the ratio 0.12 % (rhigh 5 %um, rsil 1.2 %um)
XRA1H1 P ra1_1 VSS rhigh w=38.583u l=4u b=0
XRA1H2 ra1_1 ra1_2 VSS rhigh w=38.583u l=4u b=0
XRA1S ra1_2 ra_m VSS rsil w=1u l=29.17u b=0
XRA2H1 ra_m ra2_1 VSS rhigh w=38.583u l=4u b=0
XRA2H2 ra2_1 ra2_2 VSS rhigh w=38.583u l=4u b=0
XRA2S ra2_2 ra_t VSS rsil w=1u l=29.17u b=0

* R_b: units 3 to 8 (3000 Ohm), P to TG_c
XRB1H1 P rb1_1 VSS rhigh w=38.583u l=4u b=0
XRB1H2 rb1_1 rb1_2 VSS rhigh w=38.583u l=4u b=0
XRB1S rb1_2 rb_1 VSS rsil w=1u l=29.17u b=0
XRB2H1 rb_1 rb2_1 VSS rhigh w=38.583u l=4u b=0
XRB2H2 rb2_1 rb2_2 VSS rhigh w=38.583u l=4u b=0
XRB2S rb2_2 rb_2 VSS rsil w=1u l=29.17u b=0
XRB3H1 rb_2 rb3_1 VSS rhigh w=38.583u l=4u b=0
XRB3H2 rb3_1 rb3_2 VSS rhigh w=38.583u l=4u b=0
XRB3S rb3_2 rb_3 VSS rsil w=1u l=29.17u b=0
XRB4H1 rb_3 rb4_1 VSS rhigh w=38.583u l=4u b=0
XRB4H2 rb4_1 rb4_2 VSS rhigh w=38.583u l=4u b=0
XRB4S rb4_2 rb_4 VSS rsil w=1u l=29.17u b=0
XRB5H1 rb_4 rb5_1 VSS rhigh w=38.583u l=4u b=0
XRB5H2 rb5_1 rb5_2 VSS rhigh w=38.583u l=4u b=0
XRB5S rb5_2 rb_5 VSS rsil w=1u l=29.17u b=0
XRB6H1 rb_5 rb6_1 VSS rhigh w=38.583u l=4u b=0
XRB6H2 rb6_1 rb6_2 VSS rhigh w=38.583u l=4u b=0
XRB6S rb6_2 rb_t VSS rsil w=1u l=29.17u b=0

* TG_c: nmos 18u/0.45u, about 120 Ohm at 1.0 V with 3.3 V of gate (4 % of R_b); the pmos is the
* TG's minimum, off at 1.0 V with its body at VDDA
XMNC rb_t RG S VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMPC rb_t RGB S VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* TG_a: three copies of TG_c's devices side by side, R_TGa = R_TGc / 3
XMNA1 ra_t RG VCMB VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMNA2 ra_t RG VCMB VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMNA3 ra_t RG VCMB VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMPA1 ra_t RGB VCMB VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMPA2 ra_t RGB VCMB VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMPA3 ra_t RGB VCMB VDDA sg13_hv_pmos w=1u l=0.45u ng=1

* TG_b: range 1's path for the photocurrent (150 uA, 1.5 mA in overload); it sits in series with a
* current source, so its resistance (about 100 Ohm) sets no gain; small for the capacitance on S
XMNB P RGB S VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMPB P RG S VDDA sg13_hv_pmos w=4u l=0.45u ng=1

* range 2's capacitance at S: the photodiode's 2 pF hides behind R_b in range 2, so S would see
* only the op-amp's input and the switches and the loop's feedback factor would rise past what the
* op-amp is compensated for. A cmim to VSS through a switch closed in range 2 stands in for it.
XCS2 S cs2 cap_cmim w={cs2_w} l={cs2_w}
XMCS cs2 RG VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1

* estimated wire loads, removed once drawn
CW_P P VSS 20f
CW_S S VSS 10f
CW_RA ra_t VSS 5f
CW_RB rb_t VSS 5f
* the straps between the units' heads, about 10 um of metal each: 2 fF a node. Without them the
* chains' inner nodes hold only the resistors' own junction caps, and 3 of 20 mismatch runs of the
* trim bench stopped on 'timestep too small' at one (doc/notes/divider-chain-timestep.md)
CW_RA1_1 ra1_1 VSS 2f
CW_RA1_2 ra1_2 VSS 2f
CW_RA_M ra_m VSS 2f
CW_RA2_1 ra2_1 VSS 2f
CW_RA2_2 ra2_2 VSS 2f
CW_RB1_1 rb1_1 VSS 2f
CW_RB1_2 rb1_2 VSS 2f
CW_RB_1 rb_1 VSS 2f
CW_RB2_1 rb2_1 VSS 2f
CW_RB2_2 rb2_2 VSS 2f
CW_RB_2 rb_2 VSS 2f
CW_RB3_1 rb3_1 VSS 2f
CW_RB3_2 rb3_2 VSS 2f
CW_RB_3 rb_3 VSS 2f
CW_RB4_1 rb4_1 VSS 2f
CW_RB4_2 rb4_2 VSS 2f
CW_RB_4 rb_4 VSS 2f
CW_RB5_1 rb5_1 VSS 2f
CW_RB5_2 rb5_2 VSS 2f
CW_RB_5 rb_5 VSS 2f
CW_RB6_1 rb6_1 VSS 2f
CW_RB6_2 rb6_2 VSS 2f
.ends divider
