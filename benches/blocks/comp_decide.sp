comparator decision time at +-1 mV after a 1 V overdrive of the other sign, through ls_dn to VDDD/2
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
* bias block stand-in: ideal 10 uA sourced into IB
IIB vdda ib 10u
* enable at 0.5 us (2 ns edge, 1 kOhm); the search starts several us later
VEN en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
REN en_src en 1k
VINN inn_src 0 2.0
RINN inn_src inn 1k
* INP = TIA output: 1.0 V (1 V below INN) -> INN + 1 mV at 5 us; 3.0 V (the top of VDDA at 3.0 V,
* 1 V above INN) from 6 us -> INN - 1 mV at 10 us. 1 ns edges through 100 Ohm into the 1 pF node.
VINP inp_src 0 pwl(0 1.0 5u 1.0 5.001u 2.001 6u 2.001 6.001u 3.0 10u 3.0 10.001u 1.999)
RINP inp_src inp 100
CINP inp 0 1p
XDUT inp inn cmp en ib vdda 0 comparator
XLS cmp cmp_d vddd 0 ls_dn
CLOAD cmp_d 0 10f
.option method=gear reltol=1e-4
.tran 0.2n 12u
.control
run
meas tran vlog find v(vddd) at=4u
let vh = 0.5*vlog
meas tran t_rise when v(cmp_d)=$&vh rise=1 from=5u
meas tran t_fall when v(cmp_d)=$&vh fall=1 from=10u
let t_up = (t_rise - 5u)*1e9
let t_dn = (t_fall - 10u)*1e9
echo "t_decide_up_ns = $&t_up"
echo "t_decide_dn_ns = $&t_dn"
.endc
.end
