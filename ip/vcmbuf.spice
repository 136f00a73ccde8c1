* vcmbuf: unity-gain VCM buffer of the Alnorm TIA; drives VCMB, the return of R_a in range 2
* Folded-cascode first stage (PMOS pair at 1.0 V in, NMOS folding sinks, NMOS cascodes, PMOS
* mirror on top) into a PMOS common-source output device over a small NMOS sink: the output
* sources on demand (0-450 uA in range 2, about 4.5 mA in an overload), with Miller compensation.
* EN/ENB: VDDA-level enable; EN = 0 opens the IB line, parks every gate so that no branch conducts,
* the output device's gate at VDDA, and a small switch holds OUT at IN.
* IB: 10 uA sourced by the bias block (a PMOS copy) into the diode XMB1.
.subckt vcmbuf IN OUT EN ENB IB VDDA VSS

* --- enable
XMSIB IB EN nb VSS sg13_hv_nmos w=2u l=0.45u ng=1        ; IB line switch: open at EN = 0
XMOFN nb ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; nb to VSS: sinks off
XMOFC nc ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; cascode gates to VSS
XMOFP pb EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   ; tail and PMOS copies off
XMOFO out1 EN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1    ; output gate parked at VDDA
* OUT parked at IN while off: with TG_a open, VCMB would float at leakage levels (mismatch runs
* stopped on it, doc/notes/vcmb-floating.md); the next range 2 starts from VCM. NMOS at 1.0 V with
* VDDA of gate: a few kOhm, no current in range 1 (R_a's far end is open)
XMPK IN ENB OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1

* --- bias: NMOS unit 2u/4u at 2.5 uA; PMOS unit 5u/2u at 2.5 uA
XMB1 nb nb VSS VSS sg13_hv_nmos w=8u l=4u ng=4           ; IB diode, 4 units
XMB2 pb nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1           ; 2.5 uA into the PMOS diode
XMB3 pb pb VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1         ; PMOS diode, 1 unit
* cascode bias: PMOS unit into a stack of a sink unit (diode) and a cascode replica
XMB4 nc pb VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
XMB5 nc nc ncx VSS sg13_hv_nmos w=4u l=1u ng=1
XMB6 ncx ncx VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* --- first stage
XMT tail pb VDDA VDDA sg13_hv_pmos w=200u l=2u ng=40     ; tail 40 units = 100 uA
XM1 f1 fb tail tail sg13_hv_pmos w=800u l=0.5u ng=80     ; inverting input (OUT)
XM2 f2 IN tail tail sg13_hv_pmos w=800u l=0.5u ng=80     ; IN
XMN1 f1 nb VSS VSS sg13_hv_nmos w=44u l=4u ng=22         ; folding sink 55 uA
XMN2 f2 nb VSS VSS sg13_hv_nmos w=44u l=4u ng=22
XMC1 d1 nc f1 VSS sg13_hv_nmos w=4u l=1u ng=1            ; cascodes at 5 uA
XMC2 out1 nc f2 VSS sg13_hv_nmos w=4u l=1u ng=1
XMP1 d1 d1 VDDA VDDA sg13_hv_pmos w=5u l=4u ng=1         ; top mirror
XMP2 out1 d1 VDDA VDDA sg13_hv_pmos w=5u l=4u ng=1

* --- output stage
XM8 OUT out1 VDDA VDDA sg13_hv_pmos w=200u l=0.5u ng=20
XMNO OUT nb VSS VSS sg13_hv_nmos w=16u l=4u ng=8         ; 20 uA sink, 8 units
XRZ out1 cz VSS rppd w=1u l=10u b=0
XCC cz OUT cap_cmim w=36u l=36u
* sense line from OUT to the inverting gate
XRS OUT fb VSS rsil w=2u l=2u b=0

CW_out1 out1 VSS 10f   ; estimated wire load, removed once drawn
CW_f1 f1 VSS 10f       ; estimated wire load, removed once drawn
CW_f2 f2 VSS 10f       ; estimated wire load, removed once drawn
CW_tail tail VSS 10f   ; estimated wire load, removed once drawn
.ends vcmbuf
