* alnorm_tia: the whole Alnorm TIA (top level, never drawn).
* Assembles the blocks of ip/ (each a leaf subcircuit listed in signoff/alnorm.toml), the feedback
* capacitor Cf, the ITEST isolation resistor and its test-mode switch. Ports, in the plan's order:
*   IIN    summing node: photodiode (2 pF) and matrix end A; held at VCM by the op-amp
*   ITEST  tester's force pin: 100 uA sink in test mode, reaches IIN through R_iso and a switch
*   VOUT   output: VCM + Vos + IIN*Zt, next stage 1 pF; the comparator's INP
*   VCM    common-mode reference (1.0 V), op-amp INP
*   VREF   tester's reference (VCM + 1.0 V), comparator INN
*   TEST   test mode, VDDD level; D7..D0 the code from the logic, VDDD level
*   CMP    comparator decision, VDDD level, high when VOUT > VREF (R8)
*   VDDA   3.0 to 3.6 V; VDDD 1.08 to 1.32 V; VSS ground and substrate
.subckt alnorm_tia IIN ITEST VOUT VCM VREF TEST D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD VSS cf_w=24.4u

* bias: beta multiplier, IB1 10 uA to the op-amp, IB2 10 uA to the comparator
XBIAS IB1S IB2S VDDA VSS bias
* current probes on the two bias lines: 0 V, a wire; the startup bench reads i(v.xdut.vib1) and
* i(v.xdut.vib2) (R3, a dead bias must fail). Not drawn.
VIB1 IB1S IB1 0
VIB2 IB2S IB2 0

* op-amp: INP = VCM, INN = summing node; photodiode current drawn out of IIN moves VOUT up
XOA VCM IIN VOA IB1 VDDA VSS opamp
* loop-break probe between the op-amp's output and VOUT: 0 V, a wire in every run; the loop bench
* alone gives it an AC value for Middlebrook's double injection. Not drawn.
VPRB VOA VOUT 0

* feedback: the switched rsil+rhigh matrix from IIN (A) to VOUT (B), and Cf across it
XMAT IIN VOUT G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS matrix
* Cf, kit MIM 1.5 fF/um2: 24.4 um square = 0.90 pF (cf_w, a parameter for the R1 sweep). From the
* Cf sweep (loop and ac, schematic, doc/design_review.rst R1): pm at code 255 fast_hot 69 deg, bw at code 0
* slow_cold 11.9 MHz; 0.73 pF would give 61 deg and 14.9 MHz. Top plate (Metal3) on VOUT, away from
* the summing node
XCF VOUT IIN cap_cmim w={cf_w} l={cf_w}

* level shifters VDDD -> VDDA for the code and for TEST
XLS7 D7 G7 G7B VDDA VDDD VSS ls_up
XLS6 D6 G6 G6B VDDA VDDD VSS ls_up
XLS5 D5 G5 G5B VDDA VDDD VSS ls_up
XLS4 D4 G4 G4B VDDA VDDD VSS ls_up
XLS3 D3 G3 G3B VDDA VDDD VSS ls_up
XLS2 D2 G2 G2B VDDA VDDD VSS ls_up
XLS1 D1 G1 G1B VDDA VDDD VSS ls_up
XLS0 D0 G0 G0B VDDA VDDD VSS ls_up
XLST TEST TEN TENB VDDA VDDD VSS ls_up

* comparator: INP = VOUT, INN = VREF, enabled only in test mode; its output back to VDDD
XCMP VOUT VREF CMPA TEN IB2 VDDA VSS comparator
XLSD CMPA CMP VDDD VSS ls_dn

* ITEST path (R6): the tester's 20 pF stays behind R_iso; the switch is closed only in test mode.
* R_iso: rhigh, 1360 Ohm/sq: w 1 um (0.96 um drawn-effective), l 3.5 um = 3.65 sq, 4.96 kOhm, plus
* two heads of 80 Ohm: about 5.1 kOhm
XRISO ITEST ITS VSS rhigh w=1u l=3.5u b=0
* test switch: hv TG; 100 uA through it drops < 30 mV at IIN = 1.0 V; small, for little
* capacitance on the summing node when open (normal mode)
XMTN ITS TEN IIN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMTP ITS TENB IIN VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* estimated wire loads, removed once drawn
CW_IIN IIN VSS 40f
CW_VOUT VOUT VSS 40f
CW_ITS ITS VSS 5f
.ends alnorm_tia
