* ls_up: delay both edges, static current in both states, driving TG gates; VDDA {vdd} and 3.6 V at VDDD {vddd}
.param vdda_hi=3.6
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
VIN in_src 0 pulse(0 {vddd} 100n 1n 1n 400n 1u)
RIN in_src in 1k
XDUT in out outb vdda vddd 0 ls_up
* load: gates of the MSB TG (100u nmos + 100u pmos, 0.45 um) ~ 0.3 pF each side
XLN lsrc out lsrc 0 sg13_hv_nmos w=100u l=0.45u ng=10
XLP lsrc2 outb lsrc2 vdda sg13_hv_pmos w=100u l=0.45u ng=10
RLN lsrc 0 1k
RLP lsrc2 0 1k
.option method=gear reltol=1e-4
.control
foreach vv 0 1
  if $vv = 1
    alter VDD dc = 3.6
  end
  tran 0.1n 1u
  meas tran tr trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1
  meas tran tf trig v(in) val=0.5 fall=1 targ v(out) val=1.5 fall=1
  meas tran tbr trig v(in) val=0.5 rise=1 targ v(outb) val=1.5 fall=1
  meas tran ih avg i(VDD) from=400n to=490n
  meas tran il avg i(VDD) from=900n to=990n
  meas tran idh avg i(VDDD) from=400n to=490n
  meas tran idl avg i(VDDD) from=900n to=990n
  let dr = tr*1e9
  let df = tf*1e9
  let dbr = tbr*1e9
  let ihn = abs(ih)*1e9
  let iln = abs(il)*1e9
  let idd = (abs(idh)+abs(idl))*1e9
  if $vv = 0
    echo "delay_rise_ns = $&dr"
    echo "delay_fall_ns = $&df"
    echo "delay_outb_ns = $&dbr"
    echo "idd_static_high_na = $&ihn"
    echo "idd_static_low_na = $&iln"
    echo "iddd_static_na = $&idd"
  else
    echo "delay_rise_3v6_ns = $&dr"
    echo "delay_fall_3v6_ns = $&df"
    echo "idd_static_high_3v6_na = $&ihn"
    echo "idd_static_low_3v6_na = $&iln"
  end
end
.endc
.end
