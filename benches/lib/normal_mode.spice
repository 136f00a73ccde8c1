* Alnorm bench environment, normal mode: shared by the range, ac, loop, noise, supply, startup and
* drift benches. Supplies from the corner through 1 Ohm and 100 nF; VCM 1.0 V through 100 Ohm;
* the tester absent (ITEST an idle pad, VREF held at VCM + 1.0 V, TEST low through 100 Ohm);
* photodiode capacitance 2 pF on IIN (each bench adds its own photodiode current IPD);
* the next stage's 1 pF on VOUT; the fused code on D7..D0 as static VDDD levels through 1 kOhm
* (a logic output). The benches set the code with `alter vcode dc = N` in .control, or sweep it.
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
VTST test_src 0 0
RTE test_src TEST 100
CPD IIN 0 2p
CL VOUT 0 1p

* the code as a number on node code_sel (a bench knob, 0..255), split into bits
VCODE code_sel 0 0
BD7 d7_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 128) - 2 * floor((v(code_sel) + 0.5) / 256))
BD6 d6_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 64) - 2 * floor((v(code_sel) + 0.5) / 128))
BD5 d5_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 32) - 2 * floor((v(code_sel) + 0.5) / 64))
BD4 d4_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 16) - 2 * floor((v(code_sel) + 0.5) / 32))
BD3 d3_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 8) - 2 * floor((v(code_sel) + 0.5) / 16))
BD2 d2_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 4) - 2 * floor((v(code_sel) + 0.5) / 8))
BD1 d1_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 2) - 2 * floor((v(code_sel) + 0.5) / 4))
BD0 d0_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 1) - 2 * floor((v(code_sel) + 0.5) / 2))
RD7 d7_src D7 1k
RD6 d6_src D6 1k
RD5 d5_src D5 1k
RD4 d4_src D4 1k
RD3 d3_src D3 1k
RD2 d2_src D2 1k
RD1 d1_src D1 1k
RD0 d0_src D0 1k

XDUT IIN ITEST VOUT VCM VREF TEST D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia cf_w={cf_w}
