* tia_loop: closed-loop bandwidth and loop phase margin of the op-amp in the TIA (kit rhigh + rsil feedback resistor, Cf, 2 pF photodiode, 1.4 pF at VOUT)
* The op-amp and the bias alone in the TIA's feedback, with the matrix replaced by one rhigh + rsil
* resistor of the same nominal value at code 0 (13.6 kOhm) and code 255 (7.75 kOhm); the corner's sheet
* values move it as they move the matrix (6.2 to 16.7 kOhm). The matrix's 1.4 pF is put half at
* each end. Prints, per case: r_kohm, bw_mhz (-3 dB of Zt) and pm_deg (Tian's method at INN).
* supply from the corner through 1 Ohm
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* the bias running: PD at VSS, PDB at its supply
XBIAS ib1 ib2 ib3 0 vdda vdda 0 bias
* IB3 (the VCM buffer's line) into a diode load as the buffer's, here a resistor to VSS
RIB3 ib3 0 80k
* IB2's consumer (the comparator's diode), a like device
XDCMP ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
* VCM reference through a real source resistance, decoupled as on chip
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
CCM vcm 0 10n
* the op-amp running: its PD at VSS, PDB at its supply
XDUT vcm inn out ib1 0 vdda vdda 0 opamp
* loop break for Tian's method at the op-amp's INN: probe source (+ at INN) and injection into INN
VPRB inn sumj dc 0 ac 0
IPRB 0 inn dc 0 ac 0
* summing node: photodiode 2 pF, the matrix's A half 0.7 pF, wire 40 fF; signal current IPD
CPD sumj 0 2p
CMATA sumj 0 0.7p
CWS sumj 0 40f
IPD sumj 0 dc 0 ac 0
* feedback: rhigh in series with rsil, R_rsil/R_rhigh = 0.719 at 27 C as in the matrix (their
* first-order drifts, -2300 and +3100 ppm/K, cancel); rhigh 1 um wide (0.96 um effective), 1360
* Ohm/sq at tt, two heads of 80 Ohm; rsil 1 um wide, 7.0 Ohm/sq. r_kohm prints what it came to.
.param rfb=7.75k
XRH out fbm 0 rhigh w=1u l={(0.582*rfb-160)*0.96e-6/1360} b=0
XRS fbm sumj 0 rsil w=1u l={0.418*rfb*1e-6/7.0} b=0
* Cf: kit cap_cmim as in the top (24.4 um square, 0.9 pF)
XCF out sumj cap_cmim w=24.4u l=24.4u
* loads at VOUT: next stage 1 pF, comparator input 0.4 pF, the matrix's B half 0.7 pF, wire 40 fF
CNEXT out 0 1p
CCMP out 0 0.4p
CMATB out 0 0.7p
CWO out 0 40f
.control
foreach rv 13.6e3 7.75e3
  alterparam rfb = $rv
  reset
  * transimpedance: the photodiode current alone
  alter @ipd[acmag] = 1
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 0
  ac dec 40 10k 1g
  let zt = mag(v(out))
  let z0 = zt[0]
  let zbw = z0 / sqrt(2)
  meas ac fbw when zt=zbw fall=1
  let r_kohm = z0 / 1k
  let bw_mhz = fbw / 1e6
  echo "rnom = $rv"
  echo "r_kohm = $&r_kohm"
  echo "bw_mhz = $&bw_mhz"
  * Tian: voltage injection, then current injection, at INN
  alter @ipd[acmag] = 0
  alter @vprb[acmag] = 1
  ac dec 40 10k 1g
  set pv = $curplot
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 1
  ac dec 40 10k 1g
  set pc = $curplot
  let vy1 = {$pv}.v(inn)
  let iv1 = {$pv}.i(vprb)
  let vy2 = {$pc}.v(inn)
  let iv2 = {$pc}.i(vprb)
  let tl = -1/(1-1/(2*(iv1*vy2-vy1*iv2)+vy1+iv2))
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm_deg = 180 + phc
  let ugf_mhz = fc / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
