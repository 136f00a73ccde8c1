* tia_loop: closed-loop bandwidth and loop phase margin of the op-amp in the TIA (fixed kit feedback resistor, Cf, 2 pF photodiode, 1.3 pF at VOUT)
* supply from the corner through 1 Ohm
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
XBIAS ib1 ib2 vdda 0 bias
* IB2's consumer (the comparator's diode), a like device
XDCMP ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
* VCM reference through a real source resistance, decoupled as on chip
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
CCM vcm 0 10p
XDUT vcm inn out ib1 vdda 0 opamp
* loop break for Tian's method at the op-amp's INN: probe source (+ at INN) and injection into INN
VPRB inn sumj dc 0 ac 0
IPRB 0 inn dc 0 ac 0
* summing node: photodiode 2 pF and its signal current (AC 1 A for the transimpedance)
CPD sumj 0 2p
IPD sumj 0 dc 0 ac 0
* feedback: rhigh in series with rsil in the ratio that cancels their first-order drifts
* (-2300 and +3100 ppm/K), lengths from the corner's sheet resistances so that R = rfb
* at every corner; Cf a kit cap_cmim (0.9 pF: 24.5 um square)
.param rfb=7.8k cfw=24.5u
.param rh_part={0.574*rfb} rs_part={0.426*rfb}
XRH out fbm 0 rhigh w=1u l={(rh_part-160)*0.92e-6/rsh_rhigh} b=0
XRS fbm sumj 0 rsil w=4u l={(rs_part-2.3)*4.02e-6/rsh_rsil} b=0
XCF out sumj cap_cmim w={cfw} l={cfw}
* loads at VOUT: next stage 1 pF, comparator input 0.3 pF
CNEXT out 0 1p
CCMP out 0 0.3p
.control
let rlist = vector(4)
let rlist[0] = 6.2e3
let rlist[1] = 7.8e3
let rlist[2] = 13.6e3
let rlist[3] = 16.7e3
let idx = 0
foreach tag r6k2 r7k8 r13k6 r16k7
  let rv = const.rlist[const.idx]
  alterparam rfb = $&rv
  let const.idx = const.idx + 1
  reset
  * transimpedance: the photodiode current alone
  alter IPD acmag=1
  alter VPRB acmag=0
  alter IPRB acmag=0
  ac dec 40 1k 1g
  let zt = vdb(out)
  meas ac zt0 find zt at=10k
  let zt3 = zt0 - 3
  meas ac bw when zt=zt3 fall=1
  meas ac ztpk max zt
  let rk = 10^(zt0/20)/1000
  let bwm = bw/1e6
  let pk = ztpk - zt0
  echo "case $tag"
  echo "{$tag}_r_kohm = $&rk"
  echo "{$tag}_bw_mhz = $&bwm"
  echo "{$tag}_peak_db = $&pk"
  * Tian: voltage injection, then current injection, at INN
  alter IPD acmag=0
  alter VPRB acmag=1
  ac dec 40 1k 1g
  set pv = $curplot
  alter VPRB acmag=0
  alter IPRB acmag=1
  ac dec 40 1k 1g
  set pi = $curplot
  let vy1 = {$pv}.v(inn)
  let iv1 = {$pv}.i(vprb)
  let vy2 = {$pi}.v(inn)
  let iv2 = {$pi}.i(vprb)
  let tl = -1/(1-1/(2*(iv1*vy2-vy1*iv2)+vy1+iv2))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tdb=0
  meas ac phc find tph when tdb=0
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "{$tag}_fc_mhz = $&fcm"
  echo "{$tag}_pm_deg = $&pm"
end
.endc
.end
