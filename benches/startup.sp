Alnorm startup: bias start-up from the zero-current state and from supply ramps of 1 us and 1 ms
* The whole IP in test mode (TEST tied to VDDD), so that both bias outputs feed a consumer: IB1
* the op-amp, IB2 the comparator. Three cases, each printing settle_us:
*   forced: VDDA and VDDD already up; .ic forces the beta multiplier into its zero-current state
*           (PMOS gates at VDDA, NMOS diode, start-up detector and both consumers' diodes at 0 V)
*   ramp_1us, ramp_1ms: VDDA and VDDD ramp from 0 V with every node at 0 V.
* Settled (R3, and the case that a dead bias must fail): the IP's VDDA current, which is the
* bias plus the op-amp's and comparator's mirrors of IB1 and IB2, stays within 5 % of its value at
* the conducting operating point of this corner; that value must itself be above 0.5 mA (the op-amp
* alone draws about 1 mA), or the bias is taken as dead. settle_us counts from VDDA reaching 90 %
* (from t = 0 in the forced case); it is 0 when already settled, and the run's length when the
* current is not settled at the end (a failing figure, never a pass).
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
XDUT IIN ITEST VOUT VCM VREF TEST D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia

* zero-current state of the beta multiplier (used by the forced case; all 0 V in the ramps)
.ic v(xdut.xbias.pgate)={v0} v(xdut.xbias.nbias)=0 v(xdut.xbias.su)=0 v(xdut.ib1)=0 v(xdut.ib2)=0

.control
save VDDA vdda_src vam#branch
* reference: the conducting operating point at this corner, supplies up
op
let iref_abs = abs(i(vam))
let iref_ma = iref_abs * 1e3
let vddv = v(vdda_src)
echo "iref_ma = $&iref_ma"
* kept as strings: vectors of this plot are not seen from the transients' plots
set vdds = "$&vddv"
set irefs = "$&iref_abs"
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
    set tmax = 1u
  end
  reset
  tran 10n $tstop 0 $tmax
  let vfin = v(VDDA)[length(v(VDDA)) - 1]
  let err = abs(abs(i(vam)) - $irefs) / $irefs
  if $case = 1
    let t90 = 0
  else
    meas tran t90v when v(VDDA)=0.9*vfin rise=1
    let t90 = t90v
  end
  let efin = err[length(err) - 1]
  let tend = time[length(time) - 1]
  if $irefs lt 0.5m
    let settle = tend
  else
    if efin gt 0.05
      let settle = tend
    else
      * the last time the current leaves or enters the 5 % band; 0 if it never left it
      let out = err gt 0.05
      let nout = mean(out) * length(out)
      if nout eq 0
        let settle = 0
      else
        meas tran t_last when err=0.05 cross=LAST
        let settle = t_last - t90
        if settle lt 0
          let settle = 0
        end
      end
    end
  end
  let settle_us = settle * 1e6
  echo "startup case $case (1 forced, 2 ramp 1 us, 3 ramp 1 ms):"
  echo "settle_us = $&settle_us"
end
.endc
.end
