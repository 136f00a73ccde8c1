* vcmbuf: unity-gain VCM buffer of the Alnorm TIA; drives VCMB, the return of R_a in range 2
.subckt vcmbuf IN OUT EN ENB IB VDDA VSS

* --- enable
XMSIB IB EN nb VSS sg13_hv_nmos w=2u l=0.45u ng=1        ; IB line switch: open at EN = 0
XMOFN nb ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; nb to VSS: sinks off
XMOFC nc ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; cascode gates to VSS
XMOFP pb EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   ; tail and PMOS copies off
XMOFO out1 EN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1    ; output gate parked at VDDA
* OUT held at IN by 100 kOhm of rhigh, always there (0.5u x 33.8u: 1360 Ohm/sq on 0.46 um plus 160
* Ohm of heads). Off, with TG_a open, VCMB would float at leakage levels (mismatch runs stopped on
* it, doc/notes/vcmb-floating.md); with it the next range 2 starts from VCM. It has to hold VCMB
* against leakage only: in a range 1 overload the photodiode node goes 1 V below VSS and turns
* TG_a's nmos on from its source, and a switch of a few kOhm here fed that from the VCM pin (270 uA,
* 27 mV of droop on the pin's 10 nF, 1 us to recover: doc/notes/overload-vcm-droop.md); 100 kOhm
* lets 15 uA through. A long, weak MOS switch in its place left VCMB nearly free and the search at
* fast_cold stopped on 'timestep too small'. On, the buffer holds OUT at IN: the resistor carries
* its offset, 0.6 nA, and its noise current (0.4 pA/rtHz) meets the buffer's output resistance.
XRPK IN OUT VSS rhigh w=0.5u l=33.8u b=0
* the first stage's inner nodes parked at VSS while off (pair off: its gates at 1.0 V over a source
* at 0): left floating, the pair's gate capacitance coupled them to VCM and the fast_hot search at
* VDDA 3.3 V stopped on 'timestep too small' at VCM (doc/notes/vcmb-floating.md); minimum switches,
* open in range 2. The degenerated sources (sb1, sb2, s1, s2, so) and ncx go to VSS through their
* resistors.
XMOFT tail ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOF1 f1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOF2 f2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* --- bias: nb is the degenerated NMOS units' gate (IB's diode), pb the PMOS units' gate
* current units, 2.5 uA each: NMOS 4u/1u over a 220 kOhm rhigh strip (0.5u x 74.3u, 0.55 V at
* 2.5 uA), PMOS 5u/2u. Every NMOS on nb is such a unit, its strip N units wide for N units, its
* length set so that R = 220k / N with the heads (rhigh: 1360 Ohm/sq, weff = w - 0.04u, 80 Ohm um /
* w a head). Budget: at most 150 uA with IB
XMB1 nb nb sb1 VSS sg13_hv_nmos w=16u l=1u ng=4          ; IB diode, 4 units
XRB1 sb1 VSS VSS rhigh w=2u l=79.15u b=0                  ; 4 strips: 55 kOhm
XMB2 pb nb sb2 VSS sg13_hv_nmos w=4u l=1u ng=1            ; 2.5 uA into the PMOS diode
XRB2 sb2 VSS VSS rhigh w=0.5u l=74.3u b=0                 ; 1 strip: 220 kOhm
XMB3 pb pb VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1          ; PMOS diode, 1 unit
* cascode bias: a PMOS unit into a cascode replica (at the cascodes' density) over XRF: f1 and f2
* sit at 2.5 uA x 360 kOhm = 0.9 V, the sinks' strips take 0.55 V of it and leave the sinks 0.35 V
* of Vds (Vdsat 0.19 V); both are rhigh at one current, so the split holds over the corners
* (f1 0.82 V at fast_hot, 0.99 V at slow_cold; the pair keeps 0.55-0.7 V of Vsd)
XMB4 nc pb VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
XMB5 nc nc ncx VSS sg13_hv_nmos w=4u l=0.5u ng=1
XRF ncx VSS VSS rhigh w=0.5u l=121.7u b=0                 ; 360 kOhm

* --- first stage: 75 uA tail, 7.5 uA cascode branches
XMT tail pb VDDA VDDA sg13_hv_pmos w=150u l=2u ng=30      ; tail 30 units = 75 uA
* input pair at 37.5 uA each near weak inversion (W/L 1920; gm 0.73 mS at tt, 0.86 mS at fast_hot,
* 125 C): 2 x 4kT (n/2) / gm gives 6-6.5 nV/rtHz of the buffer's en; 480 um2 each for flicker
* (corner 16 kHz). Wider, the drains load f1/f2 and lower the cascodes' pole
XM1 f1 fb tail tail sg13_hv_pmos w=960u l=0.5u ng=96      ; inverting input (sense of OUT)
XM2 f2 IN tail tail sg13_hv_pmos w=960u l=0.5u ng=96      ; IN
* folding sinks 18 units = 45 uA: 37.5 uA of the pair + 7.5 uA down each cascode branch. Each over
* 12.2 kOhm (0.55 V): gm R ~ 6, so a sink adds about 4kT/R, under half the 4kT g gm of the former
* 2u/4u sinks (gm 0.23 mS) against a pair of 1.7 times the gm; the strips make 2.5 of the 7.8
* nV/rtHz at 5 MHz, fast_hot
XMN1 f1 nb s1 VSS sg13_hv_nmos w=72u l=1u ng=18
XMN2 f2 nb s2 VSS sg13_hv_nmos w=72u l=1u ng=18
XRD1 s1 VSS VSS rhigh w=9u l=80.41u b=0                   ; 18 strips: 12.2 kOhm
XRD2 s2 VSS VSS rhigh w=9u l=80.41u b=0                   ; 18 strips: 12.2 kOhm
* cascodes at 7.5 uA, short and wide (W/L 24, gm 0.16-0.18 mS at 125 C) for their pole against the
* pair's drains on f1/f2; the mirror at 7.5 uA: its gm (55-60 uS) is noise at out1 as the sinks'
XMC1 d1 nc f1 VSS sg13_hv_nmos w=12u l=0.5u ng=3
XMC2 out1 nc f2 VSS sg13_hv_nmos w=12u l=0.5u ng=3
XMP1 d1 d1 VDDA VDDA sg13_hv_pmos w=15u l=2u ng=3         ; top mirror, 3 units
XMP2 out1 d1 VDDA VDDA sg13_hv_pmos w=15u l=2u ng=3

* --- output stage
XM8 OUT out1 VDDA VDDA sg13_hv_pmos w=200u l=0.5u ng=20   ; sources 40 uA + the load, 4.5 mA in overload
* the sink keeps XM8 at 40 uA with no load, where its gm sets the output pole: with 20 uA under the
* first stage's 100 uA tail the loop oscillated at 16 MHz in range 2 dark (doc/notes/vcmbuf-oscillation.md).
* 16 units on nb, so degenerated as the others (OUT at 1.0 V leaves it 0.45 V of Vds)
XMNO OUT nb so VSS sg13_hv_nmos w=64u l=1u ng=16         ; 40 uA sink, 16 units
XRO so VSS VSS rhigh w=8u l=80.36u b=0                    ; 16 strips: 13.75 kOhm
* Miller compensation sized for the pair's gm (1.6 times the former pair's): 46u x 46u, and the
* zero's resistor (rppd 1u x 14u, about 3.6 kOhm) past 1/gm(XM8) so the zero is in the left half plane
XRZ out1 cz VSS rppd w=1u l=14u b=0
XCC cz OUT cap_cmim w=46u l=46u
* sense line from OUT to the inverting gate; VPRB: the loop probe, a wire (0 V) in every run but
* the loop gain of benches/blocks/vcmbuf.sp (Tian's double injection)
VPRB OUT fbs 0
XRS fbs fb VSS rsil w=2u l=2u b=0                         ; the sense line as a piece of its own, 1 square of rsil (a few Ohm): the probe's node fbs and the pair's gate fb stay two nodes; it carries only gate current, so it adds no error

CW_out1 out1 VSS 10f   ; estimated wire load, removed once drawn
CW_f1 f1 VSS 10f       ; estimated wire load, removed once drawn
CW_f2 f2 VSS 10f       ; estimated wire load, removed once drawn
CW_tail tail VSS 10f   ; estimated wire load, removed once drawn
.ends vcmbuf
