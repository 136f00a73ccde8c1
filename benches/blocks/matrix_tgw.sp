* matrix_tgw: conductance per um of width of the matrix's TG halves (hv nmos and hv pmos, L 0.45 um) at node 1.0 to 2.5 V, and their capacitance per um
* Each half alone (nmos gate at {vdd}, pmos gate at 0), 10 mV across it, at node VX = 1.0 + 0.1*k V: gn_us_um_k, gp_us_um_k
* (uS per um of W; model/matrix.py takes R_TG = 1/(Wn*gn + Wp*gp)). Capacitance: both ends tied and driven
* (AC at 1.5 V), gate on (channel to gate counts) and off: cap_{n,p}_{on,off}_ff_um, fF per um of W.
VDD vdda 0 {vdd}
VX x 0 1.0
EY y1 0 x 0 1
VDN y1 yn -0.01
VDP y1 yp -0.01
XMN x vdda yn 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMP x 0 yp vdda sg13_hv_pmos w=10u l=0.45u ng=2
* capacitance: both ends tied, on and off
VAC c1 0 dc 1.5 ac 1
XMN2 c1 vdda c1 0 sg13_hv_nmos w=10u l=0.45u ng=2
VAC2 c2 0 dc 1.5 ac 1
XMP2 c2 0 c2 vdda sg13_hv_pmos w=10u l=0.45u ng=2
VAC3 c3 0 dc 1.5 ac 1
XMN3 c3 0 c3 0 sg13_hv_nmos w=10u l=0.45u ng=2
VAC4 c4 0 dc 1.5 ac 1
XMP4 c4 vdda c4 vdda sg13_hv_pmos w=10u l=0.45u ng=2
.control
dc VX 1.0 2.5 0.1
let gn = abs(i(VDN))/0.01/10
let gp = abs(i(VDP))/0.01/10
let k = 0
while k < 16
  let a = gn[k]*1e6
  let b = gp[k]*1e6
  echo "gn_us_um_$&k = $&a"
  echo "gp_us_um_$&k = $&b"
  let k = k + 1
end
ac dec 2 1e5 1e6
let cn = abs(imag(i(VAC)))/(2*pi*frequency)*1e15/10
let cp = abs(imag(i(VAC2)))/(2*pi*frequency)*1e15/10
let cno = abs(imag(i(VAC3)))/(2*pi*frequency)*1e15/10
let cpo = abs(imag(i(VAC4)))/(2*pi*frequency)*1e15/10
let a = cn[0]
let b = cp[0]
let c = cno[0]
let d = cpo[0]
echo "cap_n_on_ff_um = $&a"
echo "cap_p_on_ff_um = $&b"
echo "cap_n_off_ff_um = $&c"
echo "cap_p_off_ff_um = $&d"
.endc
.end
