model comp_fit: comparator trip point and decision delay, for the real-number model
* supplies from the corner through 1 Ohm
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
* the bias block, as in the top: IB2 into the comparator, IB1 into the op-amp (a follower at VCM
* here, its load on the bias as in the TIA)
* the bias running: PD at VSS, PDB at its supply
XBIAS ib1 ib ib3 0 vdda vdda 0 bias
* IB3 (the VCM buffer's line) into a diode load as the buffer's, here a resistor to VSS
RIB3 ib3 0 80k
VCM vcm_src 0 1.0
RCM vcm_src vcm 100
* the op-amp running: its PD at VSS, PDB at its supply
XOA vcm oafb oafb ib1 0 vdda vdda 0 opamp
* enabled (VDDA level)
VEN en 0 {vdd}
* INN = VREF = 2.0 V from the tester through 1 kOhm; INP = VOUT of the TIA through 1 kOhm, 1 pF
VINN inn_src 0 2.0
RINN inn_src inn 1k
VINP inp_src 0 dc 2.0 pwl(0 1.9 1u 1.9 1.002u 2.002 3u 2.002)
RINP inp_src inp 1k
CINP inp 0 1p
XDUT inp inn cmp en ib vdda 0 comparator
* next stage: ls_dn into the logic (10 fF)
XLS cmp cmp_d vddd 0 ls_dn
CLOAD cmp_d 0 10f
.control
* trip point: INP swept in 10 uV steps through 2.0 V
dc vinp 1.99 2.01 10u
let vhalf = v(vdda)[0] / 2
meas dc vtrip find v(inp) when v(cmp) = vhalf cross = 1
let vos_cmp_v = vtrip - v(inn)[0]
print vos_cmp_v
* decision: INP steps from 100 mV below to 2 mV above at 1 us
tran 1n 3u
let vhalf = v(vdda)[0] / 2
meas tran tdec when v(cmp) = vhalf rise = 1 from = 1u
let t_cmp_s = tdec - 1u
print t_cmp_s
.endc
.end
