Alnorm startup: bias start-up from the zero-current state and from supply ramps of 1 us and 1 ms
* The whole IP in test mode (TEST tied to VDDD), so that both bias outputs feed a consumer: IB1
* the op-amp, IB2 the comparator. Three cases, each printing settle_us:
*   forced: VDDA and VDDD already up; .ic forces the beta multiplier into its zero-current state
*           (PMOS gates at VDDA, NMOS diode, start-up detector and both consumers' diodes at 0 V)
*   ramp_1us, ramp_1ms: VDDA and VDDD ramp from 0 V with every node at 0 V.
* Settled (and a bias that never starts must fail): each of the bias block's two outputs,
* IB1 and IB2 (read through the top's 0 V probes), stays within 5 % of its current at the conducting
* operating point of this corner; that current must itself be at least 5 uA (half the nominal
* 10 uA), or the bias is taken as dead and every case fails. settle_us counts from VDDA reaching
* 90 % of its final value (from t = 0 in the forced case); it is 0 when already settled, and the
* run's length when a current is outside its band at the end (a failing figure, never a pass).
* The deck writes its tables (startup_ref.txt, startup_case1..3.txt); the post script
* `python3 benches/measure.py startup` computes and prints settle_us for each case.
.include ip/alnorm_tia.spice
.param v0 = {vdd}
.param tr = 1u

* supplies: PWL from v0 at t = 0 to the corner's value at tr; 1 Ohm; decoupling before the ammeter
VSA vdda_src 0 PWL(0 {v0} {tr} {vdd})
RSA vdda_src vdda_dec 1
CDA vdda_dec 0 100n
VAM vdda_dec VDDA 0
VSD vddd_src 0 PWL(0 {v0 * vddd / vdd} {tr} {vddd})
RSD vddd_src VDDD 1
CDD VDDD 0 100n
* VCM follows VDDA through a divider-like 100 Ohm source (a reference that needs the supply)
BCM vcm_src 0 V = min(1.0, v(vdda_dec) / 3)
RCM vcm_src VCM 100
CCM VCM 0 10n
BREF vref_src 0 V = min(2.0, v(vdda_dec) * 2 / 3)
RREF vref_src VREF 50
CREF VREF 0 20p
CTST ITEST 0 1p
RTST ITEST 0 1G
RTE VDDD TEST 100
* range 1 (RANGE low): the VCM buffer off, as at power-up
RRG 0 RANGE 100
* power-down low, as the receiver holds it at power-up (the start-up must work with PD low)
RPD 0 PD 100
CPD IIN 0 2p
CL VOUT 0 1p
* code 128 from the logic (VDDD level through 1 kOhm)
RD7 VDDD D7 1k
RD6 0 D6 1k
RD5 0 D5 1k
RD4 0 D4 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 0 D1 1k
RD0 0 D0 1k
XDUT IIN ITEST VOUT VCM VREF TEST RANGE PD D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia

* zero-current state of the beta multiplier (used by the forced case; all 0 V in the ramps)
* the start-up injector's leftover current once the bias runs, read from a replica in the
* bench (not in the IP): the same kit device, w 1u l 1u, at the injector's own gate and drain
* voltages (su and pgate of the bias), source and body at VSS; left_pct = its current over IB1
EREPG rep_g 0 xdut.xbias.su 0 1
EREPD rep_dsrc 0 xdut.xbias.pgate 0 1
VREP rep_dsrc rep_d 0
XMREP rep_d rep_g 0 0 sg13_hv_nmos w=1u l=1u ng=1

.ic v(xdut.xbias.pgate)={v0} v(xdut.xbias.nbias)=0 v(xdut.xbias.su)=0 v(xdut.ib1)=0 v(xdut.ib2)=0

.control
set wr_singlescale
set wr_vecnames
save VDDA vdda_src v.xdut.vib1#branch v.xdut.vib2#branch vrep#branch
* reference: the conducting operating point at this corner, supplies up
op
let i1 = i(v.xdut.vib1)
let i2 = i(v.xdut.vib2)
let ib1_ua = abs(i1) * 1e6
let ib2_ua = abs(i2) * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
let left_pct = abs(i(vrep)) / abs(i1) * 100
echo "left_pct = $&left_pct"
wrdata startup_ref.txt i1 i2
let vddv = v(vdda_src)
set vdds = "$&vddv"
* case 1: forced zero-current state; case 2: 1 us ramp; case 3: 1 ms ramp
foreach case 1 2 3
  if $case = 1
    alterparam v0 = $vdds
    alterparam tr = 1u
    set tstop = 20u
    set tmax = 20n
  end
  if $case = 2
    alterparam v0 = 0
    alterparam tr = 1u
    set tstop = 21u
    set tmax = 20n
  end
  if $case = 3
    alterparam v0 = 0
    alterparam tr = 1m
    set tstop = 1.02m
    * 0.1 us: with 1 us ngspice stopped on 'timestep too small' in this ramp at fast_cold when
    * the start-up injector is left out (the no_startup fault)
    set tmax = 0.1u
  end
  reset
  tran 10n $tstop 0 $tmax
  let ib1 = i(v.xdut.vib1)
  let ib2 = i(v.xdut.vib2)
  set tabname = startup_case{$case}.txt
  let va = v(VDDA)
  wrdata $tabname va ib1 ib2
end
.endc
.end
