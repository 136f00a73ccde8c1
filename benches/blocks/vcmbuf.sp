* vcmbuf: the VCM buffer's current on and off, offset, output resistance, loop phase margin, noise at 125 C, turn-on and overload recovery (bias from the bias block, range 2's divider as load)
* supply from the corner through 1 Ohm; the buffer's own current and its IB line are read apart
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
VBUF vdda vdda_buf 0
VBIA vdda vdda_bias 0
* the bias running: PD at VSS, PDB at its supply
XBIAS ib1 ib2 ib3 0 vdda_bias vdda_bias 0 bias
* IB1 and IB2 (the op-amp's and the comparator's lines) into diode loads as theirs, here resistors
RIB1 ib1 0 80k
RIB2 ib2 0 80k
* IB3 into the buffer's diode through a 0 V meter
VIB ib3 ib3_buf 0
* EN/ENB (RG/RGB of the range level shifter, VDDA level): high (range 2) for op, ac and noise;
* in the transient low (range 1) until 1 us, then a 10 ns edge into range 2
VEN en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
VENB enb 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
* IN: the VCM pin, 1.0 V through a real source resistance (noiseless in .noise: the buffer's
* own en is the figure)
VCM vcm_src 0 1.0
RCM vcm_src vcm 100 noisy=0
XDUT vcm vcmb en enb ib3_buf vdda_buf 0 vcmbuf
* the load as in the top: range 2's divider (R_a 1 kOhm + TG_a to VCMB, R_b 3 kOhm + TG_c to the
* summing node S, TG_b P-S closed in range 1), the photodiode's 2 pF at P, the photocurrent as a
* sink at P: 0, 100, 600 uA, of which the buffer returns 0, 75, 450 uA. The op-amp holds S at
* VCM: here a 1.0 V source.
XDIV p s vcmb en enb vdda 0 divider
CPD p 0 2p
ILD p 0 dc 0
VSUMJ s 0 1.0
* Tian's current injection at the load side of the loop probe xdut.vprb (OUT to the sense line)
IINJ 0 xdut.fbs dc 0 ac 0
* output resistance: 1 A AC into VCMB
IOUT 0 vcmb dc 0 ac 0
* overload: 4.05 mA more from VCMB for 1 us (4.5 mA from the buffer with the 450 uA load), 10 ns edges
IOVL vcmb 0 dc 0 pulse(0 4.05m 4u 10n 10n 1u 1)

.control
set num_threads=1
* --- quiescent current, no load: the buffer's supply and its IB line
op
let iq = (i(VBUF) + i(VIB)) * 1e6
echo "iq_ua = $&iq"
* --- each load: offset, loop gain (Tian's double injection), output resistance
foreach il 0 100u 600u
  alter ild dc = $il
  op
  let vos = (v(vcmb) - v(vcm)) * 1000
  let ibuf = (i(VBUF) + i(VIB)) * 1e6
  echo "load_ua = $il"
  echo "idd_load_ua = $&ibuf"
  echo "vos_mv = $&vos"
  * run 1: 1 V AC in series (the probe), Tv = -v(y)/v(x), y = OUT (driver), x = fbs (sense line)
  alter @v.xdut.vprb[acmag] = 1
  alter @iinj[acmag] = 0
  alter @iout[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(vcmb) / v(xdut.fbs)
  set p1 = $curplot
  * run 2: 1 A AC into x with the probe at 0; I(probe) from OUT into the sense line
  alter @v.xdut.vprb[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 1g
  let ip = i(v.xdut.vprb)
  let ti = -ip / (1 + ip)
  let tvv = {$p1}.tv
  let tl = (tvv * ti - 1) / (tvv + ti + 2)
  let tmag = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tmag=0 fall=1
  meas ac phu find tph when tmag=0 fall=1
  meas ac a0 find tmag at=1k
  let pm = 180 + phu
  let fum = fu / 1e6
  echo "a0_db = $&a0"
  echo "ugf_mhz = $&fum"
  echo "pm_deg = $&pm"
  * run 3: output resistance, 1 A AC into VCMB, loop closed
  alter @iinj[acmag] = 0
  alter @iout[acmag] = 1
  ac dec 40 10 100meg
  let zo = mag(v(vcmb))
  meas ac r0 find zo at=10
  meas ac r1m find zo at=1meg
  meas ac r10m find zo at=10meg
  alter @iout[acmag] = 0
  echo "rout_dc_ohm = $&r0"
  echo "rout_1m_ohm = $&r1m"
  echo "rout_10m_ohm = $&r10m"
end
* --- transient at 450 uA: EN low (off current, OUT parked) until 1 us, on at 1 us, overload
* 4 us to 5 us. Bands: 1 % of the settled output (10 mV), and 1 mV for the overload.
alter ild dc = 600u
save vcmb vcm i(VBUF) i(VIB)
tran 2n 8u 0 2n
let ioffv = (i(VBUF) + i(VIB)) * 1e9
meas tran ioff avg ioffv from=0.5u to=0.95u
meas tran voff find v(vcmb) at=0.95u
meas tran vfin find v(vcmb) at=3.95u
let err = abs(v(vcmb) - vfin)
* turn-on: the last time after EN rises that OUT is out of the 1 % band, from EN's edge
let oon = (err gt 0.01 * vfin) * (time gt 1u) * (time lt 3.9u)
let tlast = vecmax(oon * time)
let ton = (tlast gt 0) * (tlast - 1u) * 1e6
* overload: the dip, and the last time after the pulse ends (5.01 us) that OUT is out of band
meas tran vmin min v(vcmb) from=4u to=5.01u
let oov = (err gt 0.01 * vfin) * (time gt 5.01u)
let tlo = vecmax(oov * time)
let trec = (tlo gt 0) * (tlo - 5.01u) * 1e6
let oov1 = (err gt 1m) * (time gt 5.01u)
let tlo1 = vecmax(oov1 * time)
let trec1 = (tlo1 gt 0) * (tlo1 - 5.01u) * 1e6
let park = (voff - 1.0) * 1000
let dip = (vfin - vmin) * 1000
echo "ioff_na = $&ioff"
echo "park_mv = $&park"
echo "t_on_us = $&ton"
echo "ovl_dip_mv = $&dip"
echo "ovl_rec_us = $&trec"
echo "ovl_rec_1mv_us = $&trec1"
* --- noise at 125 C, dark (no load): input-referred to the VCM pin, 10 points a decade from 1 kHz
save all
option temp=125
alter ild dc = 0
op
alter @vcm[acmag] = 1
noise v(vcmb) VCM dec 10 1k 20meg
setplot previous
let en = inoise_spectrum * 1e9
* index 10 = 10 kHz, 20 = 100 kHz, 30 = 1 MHz, 37 = 5 MHz
let en10k = en[10]
let en1m = en[30]
let en5m = en[37]
let fck = 10k * (en10k^2 - en5m^2) / en5m^2 / 1e3
echo "en_10k_nv = $&en10k"
echo "en_1m_nv = $&en1m"
echo "en_5m_nv = $&en5m"
echo "flicker_corner_khz = $&fck"
.endc
.end
