comparator trip point (offset, each direction) and supply current, INP ramped slowly around INN = 2.0 V
* supplies from the corner through 1 Ohm
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
* bias block stand-in: ideal 10 uA sourced into IB from VDDA (counted in idd_ua)
IIB vdda ib 10u
* enable (VDDA level, from ls_up): 2 ns edge through 1 kOhm
VEN en_src 0 pwl(0 0 1u 0 1.002u {vdd})
REN en_src en 1k
* INN = VREF = 2.0 V from the tester through 1 kOhm; INP = VOUT of the TIA through 1 kOhm
VINN inn_src 0 2.0
RINN inn_src inn 1k
VINP inp_src 0 pwl(0 1.995 10u 1.995 110u 2.005 210u 1.995)
RINP inp_src inp 1k
* the TIA output node's own load on INP (next stage 1 pF)
CINP inp 0 1p
XDUT inp inn cmp en ib vdda 0 comparator
* next stage: ls_dn into the logic (10 fF)
XLS cmp cmp_d vddd 0 ls_dn
CLOAD cmp_d 0 10f
.option method=gear reltol=1e-4
.tran 20n 210u
.control
run
meas tran vsup find v(vdda) at=5u
let vhalf = 0.5*vsup
meas tran t_up when v(cmp)=$&vhalf rise=1 from=10u
meas tran t_dn when v(cmp)=$&vhalf fall=1 from=110u
meas tran vin_up find v(inp) at=$&t_up
meas tran vn_up find v(inn) at=$&t_up
meas tran vin_dn find v(inp) at=$&t_dn
meas tran vn_dn find v(inn) at=$&t_dn
meas tran i_avg avg i(VDDA) from=5u to=9u
let vos_up = (vin_up - vn_up)*1000
let vos_dn = (vin_dn - vn_dn)*1000
let idd = -i_avg*1e6
echo "vos_up_mv = $&vos_up"
echo "vos_down_mv = $&vos_dn"
echo "idd_ua = $&idd"
.endc
.end
