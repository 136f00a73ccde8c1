* comparator: continuous-time comparator of Alnorm's trim search (test mode only).
.subckt comparator INP INN OUT EN IB VDDA VSS

* --- enable: one VDDA inverter makes ENB; switches open every branch when EN = 0
XMENP enb EN VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1   ; EN inverter, drives only switch gates
XMENN enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSIB IB EN nbias VSS sg13_hv_nmos w=2u l=0.45u ng=1    ; series switch: IB branch open at EN = 0 (drop < 50 mV at 10 uA)
XMOFB nbias enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds nbias at 0: tail and sink off at EN = 0
XMOFM mir EN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1     ; parks the mirror gate at VDDA at EN = 0
XMOF1 out1 EN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1    ; parks out1 high (MP2 off); long L: leakage << gm*1 uV
XMOF2 out2 EN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1    ; out2 high -> OUT low at EN = 0

* --- bias: NMOS unit w=2u l=4u at 2.5 uA (Vov ~ 0.3 V, long L for ratio accuracy); every ratio in units
XMNB nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=4   ; diode, 10 uA from IB (4 units)
XMTAIL tail nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=32 ; tail 80 uA (32 units): gm 0.7 mS for the 250 ns decision

* --- input pair near weak inversion: WL = 240 um2 each -> sigma(dVth) = 7 mV*sqrt(2)/sqrt(240) = 0.64 mV;
* near weak inversion (gm/Id ~ 17 at 40 uA) Cgs is small and half bootstrapped by the tail; cin is
* then Cgs/2 + Cgb + Cgd*(1 + gm1/(2*gm_mir)), see doc/notes/comparator-cin-vs-offset.md
XM1 mir INP tail VSS sg13_hv_nmos w=160u l=1.5u ng=16    ; INP half: drain on the diode (Miller ~2, not ~100)
XM2 out1 INN tail VSS sg13_hv_nmos w=160u l=1.5u ng=16   ; INN half: drain on out1 (high gain node)

* --- mirror load: PMOS unit w=3u l=4u at 2.5 uA; 16 units a side (WL = 192 um2, gm_p/gm_n ~ 0.2,
* PMOS mismatch adds ~0.1 mV); Vsg ~ 1.2 V leaves the pair Vds > 0.4 V at VDDA 3.0 V
XMPL1 mir mir VDDA VDDA sg13_hv_pmos w=48u l=4u ng=16    ; diode, 40 uA at balance
XMPL2 out1 mir VDDA VDDA sg13_hv_pmos w=48u l=4u ng=16   ; mirror output

* --- gain stage: one PMOS unit copies the diode (1/16) and one NMOS unit the tail (1/32):
* it balances exactly where the pair does; one unit keeps out1's load small (speed)
XMP2 out2 out1 VDDA VDDA sg13_hv_pmos w=3u l=4u ng=1     ; 2.5 uA at out1 = V(mir)
XMN2 out2 nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 2.5 uA sink (1 unit)

* --- output inverter: full VDDA swing into ls_dn
XMIP OUT out2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1  ; ~ 1 ns edges into 20 fF
XMIN OUT out2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

CW_out1 out1 VSS 5f   ; estimated wire load, removed once drawn
CW_out2 out2 VSS 3f   ; estimated wire load, removed once drawn
CW_out OUT VSS 10f    ; estimated wire load, removed once drawn
.ends comparator
