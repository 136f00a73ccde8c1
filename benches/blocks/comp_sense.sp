comparator static outputs at INN +-5 mV, output and supply current with EN = 0, and input capacitance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
* bias block stand-in: a PMOS mirror (10 uA reference) sourcing into IB from its own supply,
* so that with EN = 0 the open IB branch sees a real compliance; VIBM counts IB's current
VBIA vbia 0 {vdd}
IREF bref 0 10u
XPREF bref bref vbia vbia sg13_hv_pmos w=4u l=4u ng=1
XPOUT ibm bref vbia vbia sg13_hv_pmos w=4u l=4u ng=1
VIBM ibm ib 0
* EN on from t = 0 (the .ac runs at this point), off at 40 us (2 ns edges, 1 kOhm)
VEN en_src 0 pwl(0 {vdd} 40u {vdd} 40.002u 0)
REN en_src en 1k
VINN inn_src 0 2.0
RINN inn_src inn 1k
* INP: at INN for the operating point, +5 mV (1-20 us), -5 mV (20-41 us), +5 mV with EN = 0
VINP inp_src 0 pwl(0 2.0 1u 2.0 1.001u 2.005 20u 2.005 20.001u 1.995 41u 1.995 41.001u 2.005) ac 1
* VOFS: a DC offset for the .ac operating points only (0 in the transient)
VOFS inp_ofs inp_src 0
RINP inp_ofs inp 1k
CINP inp 0 1p
VSNS inp inp_pin 0
XDUT inp_pin inn cmp en ib vdda 0 comparator
XLS cmp cmp_d vddd 0 ls_dn
CLOAD cmp_d 0 10f
.option method=gear reltol=1e-4
.tran 10n 60u
.control
* input capacitance at 1 MHz at INN + 5 mV and INN - 5 mV (the states of the search); the larger
alter vofs dc=0.005
ac lin 2 1meg 2meg
let cin_p = mean(abs(imag(i(vsns)/v(inp_pin)))/(2*pi*frequency))*1e15
set cin_pos = $&cin_p
alter vofs dc=-0.005
ac lin 2 1meg 2meg
let cin_n = mean(abs(imag(i(vsns)/v(inp_pin)))/(2*pi*frequency))*1e15
let cin_pv = $cin_pos
let cin_ff = (cin_pv + cin_n + abs(cin_pv - cin_n))/2
echo "cin_ff = $&cin_ff"
alter vofs dc=0
run
meas tran m_hi find v(cmp_d) at=19u
meas tran m_lo find v(cmp_d) at=39u
meas tran m_off find v(cmp_d) at=59u
meas tran cmp_off_a find v(cmp) at=59u
meas tran i_dd avg i(VDDA) from=50u to=59u
meas tran i_ib avg i(VIBM) from=50u to=59u
let idd_off = (i_ib - i_dd)*1e9
echo "cmp_hi_v = $&m_hi"
echo "cmp_lo_v = $&m_lo"
echo "cmp_off_v = $&m_off"
echo "idd_off_na = $&idd_off"
.endc
.end
