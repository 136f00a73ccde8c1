* Alnorm bench environment, normal mode, without the code: supplies from the corner through 1 Ohm
* and 100 nF; VCM 1.0 V through 100 Ohm; the tester absent (ITEST an idle pad, VREF held at VCM +
* 1.0 V, TEST low through 100 Ohm); RANGE from range_mode through 100 Ohm; photodiode capacitance
* cpd (2 pF) on IIN (each bench adds its own photodiode current IPD); the next stage's 1 pF on VOUT; the IP. The bench drives D7..D0 (through
* 1 kOhm, a logic output): benches/lib/normal_mode.spice does it with a code knob, the range bench
* with a counter.
.include ip/alnorm_tia.spice
* Cf side (cap_cmim, square): the top's own 24.4 um unless a design sweep sets cf_w
.param cf_w = 24.4u

VSA vdda_src 0 {vdd}
RSA vdda_src VDDA 1
CDA VDDA 0 100n
VSD vddd_src 0 {vddd}
RSD vddd_src VDDD 1
CDD VDDD 0 100n
VCMS vcm_src 0 1.0
RCM vcm_src VCM 100
CCM VCM 0 10n
VREFS vref_src 0 2.0
RREF vref_src VREF 50
CREF VREF 0 20p
* ITEST: an unprobed pad, 1 pF, 1 GOhm of leakage
CTST ITEST 0 1p
RTST ITEST 0 1G
* test mode as a bench parameter (0 or 1), TEST at VDDD when set
.param test_mode = 0
VTST test_src 0 {vddd*test_mode}
RTE test_src TEST 100
* the range as a bench parameter (0: range 1, 10 kOhm; 1: range 2, 2.5 kOhm), RANGE at VDDD when set
.param range_mode = 0
VRNG range_src 0 {vddd*range_mode}
RRG range_src RANGE 100
* power-down low: the TIA runs
RPD 0 PD 100
* photodiode capacitance: 2 pF unless a bench sets cpd (the loop bench's range of photodiodes)
.param cpd = 2p
CPD IIN 0 {cpd}
CL VOUT 0 1p

XDUT IIN ITEST VOUT VCM VREF TEST RANGE PD D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia cf_w={cf_w}
