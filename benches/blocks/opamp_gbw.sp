* opamp_gbw: open-loop gain and GBW of the op-amp alone, its 10 uA bias from a bench source, TIA load
* supply from the corner through 1 Ohm
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* IB: 10 uA sourced into the op-amp's NMOS diode, as the bias block does
IIB vdda ib 10u
* common mode 1.0 V (the TIA's VCM) through a real source resistance
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
* the op-amp running: its PD at VSS, PDB at its supply
XDUT vcm inn out ib 0 vdda vdda 0 opamp
* loop closed at DC (unity feedback, for the operating point) and broken for AC:
* a large L from OUT to INN, a large C injecting the test signal at INN
LBRK out inn 1e6
CINJ inn xinj 1
VINJ xinj 0 dc 0 ac 1
* real load at OUT: next stage 1 pF, comparator 0.4 pF, the matrix's B half 0.7 pF, and the
* feedback network of the low-R end (7.75 kOhm at tt) with Cf back to the summing node at VCM
CNEXT out 0 1p
CCMP out 0 0.4p
CMATB out 0 0.7p
RFB out sumj 7.75k
CFB out sumj 0.9p
VSUMJ sumj 0 1.0
.control
op
let vos = (v(inn) - v(vcm)) * 1000
echo "vos_mv = $&vos"
ac dec 40 10 10g
* open-loop gain A = -v(out)/v(inn): magnitude in dB, phase in degrees (0 at DC)
let tmag = db(v(out)/v(inn))
let tph = 180/pi*cph(-v(out)/v(inn))
meas ac a0 find tmag at=100
* GBW as gm1/(2 pi Cc): |A| at 1 MHz (on the dominant pole's -20 dB/decade) times 1 MHz
meas ac a1m find tmag at=1meg
* excess lag beyond the dominant pole at 35 MHz, where the TIA's loop crosses over
meas ac ph35 find tph at=35meg
let gbw = 10^(a1m/20)
let lag35 = -90 - ph35
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "lag_35mhz_deg = $&lag35"
.endc
.end
