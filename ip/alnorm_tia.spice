* alnorm_tia: Alnorm trimmable photodiode TIA, top level
.subckt alnorm_tia IIN ITEST VOUT VCM VREF TEST RANGE PD D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD VSS cf_w=24.4u

* bias: 10 uA to the op-amp (IB1), the comparator (IB2) and the VCM buffer (IB3)
XBIAS IB1S IB2S IB3 PDH PDHB VDDA VSS bias
* Current probes on the two bias lines: 0 V sources, each a wire, read by the startup bench.
* An integrator's netlist shorts them.
VIB1 IB1S IB1 0
VIB2 IB2S IB2 0

* op-amp: current drawn out of IIN moves VOUT up; S is the summing node
XOA VCM S VOA IB1 PDH PDHB VDDA VSS opamp
* Loop-break probe: a 0 V source, a wire in every run but the loop bench's double injection.
* An integrator's netlist shorts it.
VPRB VOA VOUT 0

* feedback matrix and Cf
XMAT S VOUT G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS matrix
* Cf 0.90 pF (24.4 um square, 1.5 fF/um2): pm 69 deg at code 255 fast_hot, bw 11.9 MHz at code 0
* slow_cold in the Cf sweep; 0.73 pF gave 61 deg and 14.9 MHz. Top plate on VOUT
XCF VOUT S cap_cmim w={cf_w} l={cf_w}

* level shifters for the code and TEST
XLS7 D7 G7 G7B VDDA VDDD VSS ls_up
XLS6 D6 G6 G6B VDDA VDDD VSS ls_up
XLS5 D5 G5 G5B VDDA VDDD VSS ls_up
XLS4 D4 G4 G4B VDDA VDDD VSS ls_up
XLS3 D3 G3 G3B VDDA VDDD VSS ls_up
XLS2 D2 G2 G2B VDDA VDDD VSS ls_up
XLS1 D1 G1 G1B VDDA VDDD VSS ls_up
XLS0 D0 G0 G0B VDDA VDDD VSS ls_up
XLST TEST TEN TENB VDDA VDDD VSS ls_up
* RANGE's shifter feeds the range gate below (its OUTB, RGLB, drives only its own load)
XLSR RANGE RGL RGLB VDDA VDDD VSS ls_up
* PD's shifter, the same cell: PDH and PDHB drive about 40 um of switch gates and the range gate
XLSP PD PDH PDHB VDDA VDDD VSS ls_up

* power-down
* range 2 only while powered: RGB = RGL nand PDHB, RG its inverse. The divider then joins IIN to S
* in power-down (TG_b closed), so full-scale light of either range returns through the S switch and
* IIN stays above VSS (design review Y5). Sized as ls_up's output stage: RG and RGB drive the
* divider's TGs (about 110 um of gate)
XMRN1 RGB RGL rgn VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMRN2 rgn PDHB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMRP1 RGB RGL VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XMRP2 RGB PDHB VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XMRIP RG RGB VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XMRIN RG RGB VSS VSS sg13_hv_nmos w=4u l=0.45u
* S to VCM: at most 0.5 kOhm with the light of range 2's full scale (600 uA) through it; nmos only,
* S sits near VCM (1.0 V), where a pmos would add little. Its gate pgs is not PDH: running, it is
* tied to S by XMPT, so the switch stays off (Vgs = 0) when an overload pulls S below VSS; a gate
* at VSS would turn on there and pull the overload's current from the VCM pin, whose 100 Ohm and
* 10 nF then take microseconds to recover (doc/notes/pd-switch-overload.md). In power-down XMPT
* opens and XMPG lifts pgs to VDDA.
XMPS S pgs VCM VSS sg13_hv_nmos w=20u l=0.45u ng=2
* the tie: on while running (gate PDHB at VDDA), whatever S's excursion below VSS; minimum width,
* it carries only XMPS's gate charge
XMPT pgs PDHB S VSS sg13_hv_nmos w=1u l=0.45u ng=1
* the lift: on in power-down only; minimum width, for the same gate charge
XMPG pgs PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* VOUT to VCM: the op-amp's output stage is off, so VOUT is parked here as well as through the matrix;
* 2u (a few kOhm at Vgs of about 2 V): it carries only leakage, and adds little drain on VOUT
XMPO VOUT PDH VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1

* range 2: the photodiode node IIN divided by four ahead of S; R_a returns to the VCM buffer,
* which runs in range 2 only; the op-amp's + input stays on the VCM pin
XDIV IIN S VCMB RG RGB VDDA VSS divider
XBUF VCM VCMB RG RGB IB3 VDDA VSS vcmbuf

* comparator, enabled in test mode
XCMP VOUT VREF CMPA TEN IB2 VDDA VSS comparator
XLSD CMPA CMP VDDD VSS ls_dn

* test force path: the tester's capacitance stays behind R_iso and a switch closed in test mode
* R_iso: rhigh 1 x 3.5 um, 3.65 sq at 1360 Ohm/sq plus two 80 Ohm heads, about 5.1 kOhm
XRISO ITEST ITS VSS rhigh w=1u l=3.5u b=0
* test switch: drops < 30 mV at 100 uA; small, for little capacitance on IIN when open
XMTN ITS TEN IIN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMTP ITS TENB IIN VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* estimated wire loads of the top
CW_IIN IIN VSS 40f
CW_S S VSS 20f
CW_VCMB VCMB VSS 20f
CW_VOUT VOUT VSS 40f
CW_ITS ITS VSS 5f
* the test and range level shifters' outputs run to the test switch and the comparator, and to the
* divider's TGs and the buffer's enable: about 50 um of metal each (doc/notes/trim-timestep-at-test-edge.md)
CW_TEN TEN VSS 5f
CW_TENB TENB VSS 5f
CW_RG RG VSS 5f
CW_RGB RGB VSS 5f
CW_PDH PDH VSS 5f
CW_PDHB PDHB VSS 5f
.ends alnorm_tia
