* opamp_ol: open-loop gain, GBW, phase margin, p2, systematic offset and supply current of the op-amp (bias from the bias block, TIA load)
* supply from the corner through 1 Ohm; the op-amp's and the bias's currents are read apart
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
VAMP vdda vdda_amp 0
VBIA vdda vdda_bias 0
XBIAS ib1 ib2 vdda_bias 0 bias
* IB2's consumer (the comparator's diode), a like device
XDCMP ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
* common mode from the TIA's VCM reference, through a real source resistance
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
XDUT vcm inn out ib1 vdda_amp 0 opamp
* loop closed at DC (unity feedback, for the operating point) and broken for AC:
* a large L from OUT to INN, a large C injecting the test signal at INN
LBRK out inn 1e6
CINJ inn xinj 1
VINJ xinj 0 dc 0 ac 1
* real load at OUT: next stage 1 pF, comparator input 0.3 pF, feedback network of the
* low-R end (7.8 kOhm at tt) with Cf 0.9 pF back to the summing node, which the closed loop
* holds at VCM: here its own 1.0 V source (an AC ground apart from the op-amp's INP)
CNEXT out 0 1p
CCMP out 0 0.3p
RFB out sumj 7.8k
CFB out sumj 0.9p
VSUMJ sumj 0 1.0
.control
op
let vos = (v(inn) - v(vcm)) * 1000
let idd = i(VAMP) * 1e6
let idb = i(VBIA) * 1e6
let ioa = (v(vsup) - v(vdda)) * 1e6
echo "vos_mv = $&vos"
echo "idd_opamp_ua = $&idd"
echo "idd_bias_ua = $&idb"
echo "idd_total_ua = $&ioa"
ac dec 40 10 10g
* loop gain T = -v(out)/v(inn): magnitude in dB, phase in degrees (0 at DC)
let tmag = db(v(out)/v(inn))
let tph = 180 + 180/pi*cph(v(out)/v(inn))
print frequency tmag tph > /tmp/op/t.txt
meas ac a0 find tmag at=100
meas ac fgbw when tmag=0
meas ac phgbw find tph when tmag=0
meas ac fp2 when tph=-135
let gbw = fgbw/1e6
let pm = 180 + phgbw
let p2 = fp2/1e6
let p2r = fp2/fgbw
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"
echo "p2_mhz = $&p2"
echo "p2_over_gbw = $&p2r"
.endc
.end
