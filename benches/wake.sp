Alnorm wake: power-down current, the S switch under light, and the wake-up after PD falls
* Normal mode at code 162 (the code the on-chip search fuses at tt), the whole IP; PD from the
* receiver's logic at VDDD level. Four cases, each one transient of its own: range 1 and range 2
* (range_mode 0, 1), each dark and at its full scale (150 uA, 600 uA; lit 0, 1); the light is steady
* through the whole case. Timeline of a case:
*   0-3 us    PD high from the operating point: the state an endless power-down leaves
*   3 us      PD falls (wake 1); awake to 15 us
*   15 us     PD rises: the TIA powers down from its running, lit or dark, state
*   15-25 us  power-down; the bias and every consumer settle off
*   25 us     PD falls (wake 2); awake to 37 us
* Each awake window is 12 us, longer than the 10 us of the wake_us row.
* Each case writes wake_r{range_mode}_l{lit}.txt, which the post script `python3 benches/measure.py
* wake` reads: idd_pd_ua (VDDA plus VDDD, read at the IP's pins behind the decoupling, averaged over
* the last 5 us of the 10 us power-down and over the first one's 1-3 us), wake_us (from PD's fall
* until VOUT stays within 1 % of its settled value, VOUT averaged over the last 1 us of the awake
* window), pd_switch_ohm ((VCM - S) / light, late in the power-down, lit cases), the lowest S and
* IIN in power-down and while waking, and ivcm_pd_ua, the current that the VCM pin feeds the IP late
* in a dark power-down (the VCM reference is outside idd_pd).
* The matrix and the op-amp run as their extracted netlists inside the top (signoff/alnorm.toml).
.include ip/alnorm_tia.spice
.param range_mode = 0
.param lit = 0

* supplies from the corner, 1 Ohm and 100 nF; the IP's current read by a 0 V ammeter at each pin,
* behind the decoupling (the decoupling's own charge moves no figure)
VSA vdda_src 0 {vdd}
RSA vdda_src vdda_dec 1
CDA vdda_dec 0 100n
VAMA vdda_dec VDDA 0
VSD vddd_src 0 {vddd}
RSD vddd_src vddd_dec 1
CDD vddd_dec 0 100n
VAMD vddd_dec VDDD 0
* VCM 1.0 V through 100 Ohm and 10 nF: in power-down it takes the light back through the S switch
VCMS vcm_src 0 1.0
RCM vcm_src VCM 100
CCM VCM 0 10n
VREFS vref_src 0 2.0
RREF vref_src VREF 50
CREF VREF 0 20p
* the tester absent: ITEST an idle pad, TEST low
CTST ITEST 0 1p
RTST ITEST 0 1G
RTE 0 TEST 100
* RANGE at VDDD in range 2, through 100 Ohm
VRNG range_src 0 {vddd*range_mode}
RRG range_src RANGE 100
* PD from the logic: VDDD level, 5 ns edges, 100 Ohm of driver and 10 fF of route
VPD pd_src 0 PWL(0 {vddd} 3u {vddd} 3.005u 0 15u 0 15.005u {vddd} 25u {vddd} 25.005u 0)
RPD pd_src PD 100
CPDW PD 0 10f
* photodiode: 2 pF, full scale of the range drawn out of IIN when lit (150 uA range 1, 600 uA range 2)
CPD IIN 0 2p
IPD IIN 0 {lit * 150u * (1 + 3 * range_mode)}
* next stage
CL VOUT 0 1p
* code 162 = 1010 0010 from the logic, VDDD level through 1 kOhm
RD7 vddd_dec D7 1k
RD6 0 D6 1k
RD5 vddd_dec D5 1k
RD4 0 D4 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 vddd_dec D1 1k
RD0 0 D0 1k
XDUT IIN ITEST VOUT VCM VREF TEST RANGE PD D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia

.control
set wr_singlescale
set wr_vecnames
save VOUT VCM PD VDDD IIN xdut.s vamA#branch vamD#branch vcms#branch @ipd[current]
foreach r 0 1
  foreach l 0 1
    alterparam range_mode = $r
    alterparam lit = $l
    reset
    tran 5n 37u 0 10n
    let idda = i(vama)
    let iddd = i(vamd)
    let ivcm = -i(vcms)
    set tab = wake_r{$r}_l{$l}.txt
    wrdata $tab v(VOUT) v(VCM) v(PD) v(VDDD) v(IIN) v(xdut.s) idda iddd ivcm @ipd[current]
  end
end
.endc
.end
