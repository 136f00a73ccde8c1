ls_dn delay (both edges) and static current (both states) at VDDD = {vddd}
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
* IN: the comparator's output inverter, modelled as a 0 / VDDA pulse with 1 ns edges through 2 kOhm
VIN in_src 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
RIN in_src in 2k
XDUT in out vddd 0 ls_dn
CLOAD out 0 10f
.option method=gear reltol=1e-4
.tran 0.1n 6u
.control
run
meas tran va find v(vdda) at=1u
meas tran vd find v(vddd) at=1u
let vha = 0.5*va
let vhd = 0.5*vd
meas tran t_in_r when v(in)=$&vha rise=1
meas tran t_out_r when v(out)=$&vhd rise=1
meas tran t_in_f when v(in)=$&vha fall=1
meas tran t_out_f when v(out)=$&vhd fall=1
meas tran i_lo avg i(VDDD) from=1u to=1.9u
meas tran i_hi avg i(VDDD) from=3u to=3.9u
meas tran out_hi find v(out) at=3.9u
let d_r = (t_out_r - t_in_r)*1e9
let d_f = (t_out_f - t_in_f)*1e9
let il = -i_lo*1e9
let ih = -i_hi*1e9
echo "delay_rise_ns = $&d_r"
echo "delay_fall_ns = $&d_f"
echo "idd_lo_na = $&il"
echo "idd_hi_na = $&ih"
echo "out_hi_v = $&out_hi"
.endc
.end
