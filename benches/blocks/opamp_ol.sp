* opamp_ol: open-loop gain, GBW, excess phase, p2, offset, noise, output swing and current of the op-amp (bias from the bias block, TIA load)
* supply from the corner through 1 Ohm; the op-amp's, the bias's and the swing copy's currents are read apart
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
VAMP vdda vdda_amp 0
VBIA vdda vdda_bias 0
VSWS vdda vdda_sw 0
* the bias running: PD at VSS, PDB at its supply
XBIAS ib1 ib2 ib3 0 vdda_bias vdda_bias 0 bias
* IB3 (the VCM buffer's line) into a diode load as the buffer's, here a resistor to VSS
RIB3 ib3 0 80k
* common mode from the TIA's VCM reference, through a real source resistance
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
* the op-amp running: its PD at VSS, PDB at its supply
XDUT vcm inn out ib1 0 vdda_amp vdda_amp 0 opamp
* loop closed at DC (unity feedback, for the operating point) and broken for AC:
* a large L from OUT to INN, a large C injecting the test signal at INN
LBRK out inn 1e6
CINJ inn xinj 1
VINJ xinj 0 dc 0 ac 1
* real load at OUT: next stage 1 pF, comparator input 0.4 pF, the matrix's B half (0.7 pF of its
* 1.4 pF), the feedback network of the
* low-R end (7.75 kOhm at tt) with Cf back to the summing node, which the closed loop
* holds at VCM: here its own 1.0 V source (an AC ground apart from the op-amp's INP)
CNEXT out 0 1p
CCMP out 0 0.4p
CMATB out 0 0.7p
RFB out sumj 7.75k
CFB out sumj 0.9p
VSUMJ sumj 0 1.0
* swing: a second op-amp on IB2 (the comparator's line) in a non-inverting gain of 3.3 from VCM, so
* that it tries for 3.3 V and clips; it sources the divider (about 85 uA) and 65 uA more: 150 uA
XSW vcm sfb sout ib2 0 vdda_sw vdda_sw 0 opamp
RS1 sout sfb 23k
RS2 sfb 0 10k
ISL sout 0 65u
.control
op
let vos = (v(inn) - v(vcm)) * 1000
let idd = i(VAMP) * 1e6
let idb = i(VBIA) * 1e6
let vsw = v(sout)
let isrc = (v(sout) / 33k + 65u) * 1e6
echo "vos_mv = $&vos"
echo "idd_opamp_ua = $&idd"
echo "idd_bias_ua = $&idb"
echo "vout_max_v = $&vsw"
echo "vout_max_load_ua = $&isrc"
ac dec 40 10 10g
* open-loop gain A = -v(out)/v(inn) with the TIA's load: magnitude in dB, phase in degrees (0 at DC)
let tmag = db(v(out)/v(inn))
let tph = 180/pi*cph(-v(out)/v(inn))
meas ac a0 find tmag at=100
* GBW as gm1/(2 pi Cc): |A| at 1 MHz (on the dominant pole's -20 dB/decade) times 1 MHz
meas ac a1m find tmag at=1meg
* excess lag (beyond the dominant pole's 90 deg) at 35 MHz, where the TIA's loop crosses over
meas ac ph35 find tph at=35meg
* p2: where the excess lag reaches 45 deg
meas ac fp2 when tph=-135
* unity-gain crossing and its margin (the op-amp is made for the TIA's feedback of <= 0.3, not 1)
meas ac fu when tmag=0
meas ac phu find tph when tmag=0
let gbw = 10^(a1m/20)
let lag35 = -90 - ph35
let p2 = fp2/1e6
let p2r = p2/gbw
let pmu = 180 + phu
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "lag_35mhz_deg = $&lag35"
echo "p2_mhz = $&p2"
echo "p2_over_gbw = $&p2r"
echo "pm_unity_deg = $&pmu"
* input-referred noise of the op-amp alone (the injection source is its input, the loop open at AC)
noise v(out) VINJ dec 10 1k 20meg
setplot previous
let en = inoise_spectrum * 1e9
* 10 points a decade from 1 kHz: index 10 = 10 kHz, 20 = 100 kHz, 30 = 1 MHz, 37 = 5 MHz
let en10k = en[10]
let en100k = en[20]
let en1m = en[30]
let en5m = en[37]
let fcorner = 100k * (en100k^2 - en5m^2) / en5m^2
let fck = fcorner / 1e3
echo "en_10k_nv = $&en10k"
echo "en_1m_nv = $&en1m"
echo "en_5m_nv = $&en5m"
echo "flicker_corner_khz = $&fck"
.endc
.end
