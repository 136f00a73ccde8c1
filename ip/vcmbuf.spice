* vcmbuf: unity-gain VCM buffer of the Alnorm TIA; drives VCMB, the return of R_a in range 2
* Folded-cascode first stage (PMOS pair at 1.0 V in, NMOS folding sinks, NMOS cascodes, PMOS
* mirror on top) into a PMOS common-source output device over a small NMOS sink: the output
* sources on demand (0-450 uA in range 2, about 4.5 mA in an overload), with Miller compensation.
* EN/ENB: VDDA-level enable; EN = 0 opens the IB line, parks every gate so that no branch conducts,
* the output device's gate at VDDA, and a small switch holds OUT at IN.
* IB: 10 uA sourced by the bias block (a PMOS copy) into the diode XMB1.
* Budget: <= 150 uA with IB; current units: NMOS 2u/4u and PMOS 5u/2u at 2.5 uA.
* Block bench (benches/blocks/vcmbuf.sp, `make block BENCH=vcmbuf`, tt, schematic, 2026-12-24):
* 140 uA with IB; loop phase margin 60 / 76 / 89 deg at 0 / 75 / 450 uA of load (UGF 23-40 MHz);
* output resistance 0.4 / 0.17 / 0.06 Ohm at DC, 47 / 23 / 10 Ohm at 1 MHz, 485 / 223 / 90 Ohm at
* 10 MHz: short of the plan's 1 Ohm to 10 MHz (signoff/pending); en 13 nV/rtHz at 1 MHz, 125 C.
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
* the first stage's inner nodes parked at VSS while off (pair off: its gates at 1.0 V over a source
* at 0): left floating, the pair's gate capacitance coupled them to VCM and the fast_hot search at
* VDDA 3.3 V stopped on 'timestep too small' at VCM (doc/notes/vcmb-floating.md); minimum switches,
* open in range 2
XMOFT tail ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOF1 f1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOF2 f2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* --- bias: NMOS unit 2u/4u at 2.5 uA; PMOS unit 5u/2u at 2.5 uA
XMB1 nb nb VSS VSS sg13_hv_nmos w=8u l=4u ng=4           ; IB diode, 4 units
XMB2 pb nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1           ; 2.5 uA into the PMOS diode
XMB3 pb pb VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1         ; PMOS diode, 1 unit
* cascode bias: PMOS unit into a stack of a sink unit (diode) and a cascode replica at the
* cascodes' density (2.5 uA in 2u/1u, 12.5 uA in 10u/1u): the sinks get Vds = Vgs(sink)
XMB4 nc pb VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
XMB5 nc nc ncx VSS sg13_hv_nmos w=2u l=1u ng=1
XMB6 ncx ncx VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* --- first stage: 85 uA
XMT tail pb VDDA VDDA sg13_hv_pmos w=120u l=2u ng=24     ; tail 24 units = 60 uA
* input pair at 30 uA each, weak inversion (gm ~ 0.75 mS at 125 C): en ~ 6 nV/rtHz white;
* 240 um2 each for flicker
XM1 f1 fb tail tail sg13_hv_pmos w=240u l=1u ng=24       ; inverting input (sense of OUT)
XM2 f2 IN tail tail sg13_hv_pmos w=240u l=1u ng=24       ; IN
* folding sinks 17 units = 42.5 uA: 30 uA of the pair + 12.5 uA down each cascode branch
XMN1 f1 nb VSS VSS sg13_hv_nmos w=34u l=4u ng=17
XMN2 f2 nb VSS VSS sg13_hv_nmos w=34u l=4u ng=17
* cascodes at 12.5 uA (5 replica units): gm ~ 0.3 mS against ~0.3 pF on f1/f2, pole > 150 MHz
XMC1 d1 nc f1 VSS sg13_hv_nmos w=10u l=1u ng=5
XMC2 out1 nc f2 VSS sg13_hv_nmos w=10u l=1u ng=5
XMP1 d1 d1 VDDA VDDA sg13_hv_pmos w=25u l=2u ng=5        ; top mirror, 5 units
XMP2 out1 d1 VDDA VDDA sg13_hv_pmos w=25u l=2u ng=5

* --- output stage
XM8 OUT out1 VDDA VDDA sg13_hv_pmos w=200u l=0.5u ng=20   ; sources 40 uA + the load, 4.5 mA in overload
* the sink keeps XM8 at 40 uA with no load, where its gm sets the output pole: with 20 uA under the
* first stage's 100 uA tail the loop oscillated at 16 MHz in range 2 dark (doc/notes/vcmbuf-oscillation.md)
XMNO OUT nb VSS VSS sg13_hv_nmos w=32u l=4u ng=16        ; 40 uA sink, 16 units
XRZ out1 cz VSS rppd w=1u l=10u b=0
XCC cz OUT cap_cmim w=36u l=36u
* sense line from OUT to the inverting gate; VPRB: the loop probe, a wire (0 V) in every run but
* the loop gain of benches/blocks/vcmbuf.sp (Tian's double injection)
VPRB OUT fbs 0
XRS fbs fb VSS rsil w=2u l=2u b=0

CW_out1 out1 VSS 10f   ; estimated wire load, removed once drawn
CW_f1 f1 VSS 10f       ; estimated wire load, removed once drawn
CW_f2 f2 VSS 10f       ; estimated wire load, removed once drawn
CW_tail tail VSS 10f   ; estimated wire load, removed once drawn
.ends vcmbuf
