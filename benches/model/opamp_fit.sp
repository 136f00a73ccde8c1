model opamp_fit: op-amp offset, chord gain and output ceiling, and Cf, for the real-number model
* supply from the corner through 1 Ohm; both op-amps biased by the bias block
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* the bias running: PD at VSS, PDB at its supply
XBIAS ib1 ib2 ib3 0 vdda vdda 0 bias
* IB3 (the VCM buffer's line) into a diode load as the buffer's, here a resistor to VSS
RIB3 ib3 0 80k
* common mode from the TIA's VCM reference, through a real source resistance
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
* the TIA's loop with a 10 kOhm bench resistor in the matrix's place: IPD draws the photocurrent
* out of INN, so OUT carries the matrix's 100 uA; next stage 1 pF
* the op-amp running: its PD at VSS, PDB at its supply
XDUT vcm inn out ib1 0 vdda vdda 0 opamp
RFB out inn 10k
IPD inn 0 0
CL out 0 1p
* output ceiling: a second op-amp on IB2 in a non-inverting gain of 3.3 from VCM, so that it tries
* for 3.3 V and clips; it sources the divider (about 85 uA) and 65 uA more: 150 uA
XSW vcm sfb sout ib2 0 vdda vdda 0 opamp
RS1 sout sfb 23k
RS2 sfb 0 10k
ISL sout 0 65u
* Cf alone: the top's cap_cmim, cf_w square (the including script sets cf_w)
XCF cfa 0 cap_cmim w={cf_w} l={cf_w}
VCF cfa 0 dc 0 ac 1
.control
op
let vout0 = v(out)
let vinn0 = v(inn)
let vos = v(inn) - v(vcm)
let vmax = v(sout)
alter ipd dc = 100u
op
* the chord gain over the TIA's swing, dark to 100 uA: A0 = -dVOUT / dVINN
let a0_vv = -(v(out) - op1.vout0) / (v(inn) - op1.vinn0)
let vos_v = op1.vos
let vout_max_v = op1.vmax
print vos_v a0_vv vout_max_v
ac lin 1 1meg 1meg
let cf_f = abs(i(vcf)) / (2 * pi * 1meg)
print cf_f
.endc
.end
