* model bench test input: a matrix whose bit-3 pmos sits on G3, not G3B (must fail)
.subckt opamp INP INN OUT IB VDDA VSS
XM1 d1 INN tail tail sg13_hv_pmos w=400u l=0.7u ng=40
.ends opamp
.subckt matrix A B G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS
X0 tg4 G4 x34 VSS sg13_hv_nmos w=23.595u l=0.45u ng=3 ad=5.6628e-12 as=5.6628e-12 pd=3.29e-05 ps=3.29e-05 pre_layout=0
X2 rn7 net_180_74_189_12 VSS rhigh l=4u w=17.81u b=0
X8 tg5 G5B x45 VDDA sg13_hv_pmos w=2.2u l=0.45u ng=1
XMN0 A G0 tg0 VSS sg13_hv_nmos w=4.2u l=0.45u ng=1  ; nmos sets R_TG
XMP0 A G0B tg0 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMN1 x01 G1 tg1 VSS sg13_hv_nmos w=14.1u l=0.45u ng=2
XMP1 x01 G1B tg1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XMN2 x12 G2 tg2 VSS sg13_hv_nmos w=9.8u l=0.45u ng=1
XMP2 x12 G2B tg2 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMN3 x23 G3 tg3 VSS sg13_hv_nmos w=12.9u l=0.45u ng=2
XMP3 x23 G3 tg3 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMP4 x34 G4B tg4 VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMN5 x45 G5 tg5 VSS sg13_hv_nmos w=54.9u l=0.45u ng=6
XMN6 x56 G6 tg6 VSS sg13_hv_nmos w=21.4u l=0.45u ng=3
XMP6 x56 G6B tg6 VDDA sg13_hv_pmos w=13.5u l=0.45u ng=2
X31 tg7 G7 x67 VSS sg13_hv_nmos w=23.1u l=0.45u ng=3 ad=5.544e-12 as=5.544e-12 pd=3.224e-05 ps=3.224e-05 pre_layout=0
X64 tg7 G7B x67 VDDA sg13_hv_pmos w=51.09u l=0.45u ng=6 ad=9.7071e-12 as=1.22616e-11 pd=5.337e-05 ps=7.1e-05 pre_layout=0
X65 tg7 G7B x67 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
.ends matrix
