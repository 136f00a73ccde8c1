* opamp: two-stage Miller op-amp of the Alnorm TIA (sg13_hv MOS, VDDA 3.0-3.6 V)
* PMOS input pair (input common mode 1.0 V), NMOS mirror load, NMOS common-source
* second stage with a PMOS current-source load, Miller cap_cmim with an rppd nulling resistor.
* IB: 10 uA sourced by the bias block into the diode XMB1; everything is mirrored from it.
* Currents at tt: first stage 250 uA, second stage 750 uA, PMOS-gate bias branch 25 uA.
* Systematic offset: XM6/XM4 = 6 and XM7/XM5 = 3 (same L, same current density), so the
* second stage sits balanced at the mirror's diode voltage.
.subckt opamp INP INN OUT IB VDDA VSS
* --- bias: IB -> NMOS diode, x2.5 copy into the PMOS-gate diode (pgate)
* NMOS diode for IB: 2 x 4u/2u, about 0.8 V at 10 uA (the bias expects 0.6-1.2 V)
XMB1A IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMB1B IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* copy x2.5 = 25 uA into the PMOS diode (long L: ratio held against its 2.5 V drain)
XMB2 pgate IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=5
* PMOS diode, 2 units of 10u/0.5u at 12.5 uA each: the unit current density of XM5 and XM7
XMB3 pgate pgate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1 m=2
* --- first stage (250 uA)
* tail: 20 units = 250 uA; its drain sits near 1.7-1.9 V, leaving > 1 V across it
XM5 tail pgate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1 m=20
* input pair: 400u/1u each at 125 uA, weak inversion (gm/Id ~ 16): gm1 ~ 2 mS for en < 6 nV/rtHz
* at 125 C; L = 1u for rout (first-stage gain) and area (sigma Vos, flicker). Body tied to tail.
XM1 d1 INN tail tail sg13_hv_pmos w=10u l=1u ng=1 m=40
XM2 out1 INP tail tail sg13_hv_pmos w=10u l=1u ng=1 m=40
* mirror load: 4 x 10u/0.5u at 125 uA (gm/Id ~ 9, Vgs ~ 0.75 V); halves drawn separately
XM3 d1 d1 VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=4
XM4 out1 d1 VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=4
* --- second stage (750 uA)
* driver: 24 units = 6 x XM4 at the same density: gm6 ~ 7.5 mS, p2 well above GBW
XM6 OUT out1 VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=24
* load: 60 units = 3 x XM5 = 750 uA; wide for headroom: |Vdsat| ~ 0.19 V (out to 2.75 V at 3.0 V)
XM7 OUT pgate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1 m=60
* --- Miller compensation
* nulling resistor: rppd 2u x 2u (~ 1 sq, about 300 Ohm with heads) > 1/gm6: zero moved to the LHP
XRZ out1 cz VSS rppd w=2u l=2u b=0
* Miller cap: 40u x 40u cmim = 2.4 pF: GBW = gm1/(2 pi Cc) ~ 110 MHz at tt
XCC cz OUT cap_cmim w=40u l=40u
* estimated wire loads, removed once drawn
CW_out1 out1 VSS 20f
CW_d1 d1 VSS 10f
CW_tail tail VSS 20f
CW_out OUT VSS 30f
.ends opamp
