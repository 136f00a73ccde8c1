* matrix_tg: on-resistance of the matrix's transmission gate (10u/0.45u nmos + 10u/0.45u pmos) over node voltage 1.0 to 2.5 V, and poly capacitance
* rtg_at_0..3 are at VX = 1.0, 1.5, 2.0, 2.5 V. The TG carries 10 uA from a node held at VX; R = (v(x)-v(y))/10u. Gates at {vdd} and 0 through 1 Ohm.
VDD vdda 0 {vdd}
RG1 vdda g 1
RG2 0 gb 1
VX x 0 1.0
XMN x g y 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMP x gb y vdda sg13_hv_pmos w=10u l=0.45u ng=2
IT y 0 10u
* poly capacitance: rhigh 2u x 4.4u and rsil 2u x 170u, driven by AC at one end, other end floating on 1 Gohm
VAC1 p1 0 dc 1 ac 1
XRH p1 q1 0 rhigh w=2u l=4.4u b=0
RQ1 q1 0 1g
VAC2 p2 0 dc 1 ac 1
XRS p2 q2 0 rsil w=2u l=170u b=0
RQ2 q2 0 1g
* TG junctions: node m (TG off, gates reversed) driven by AC
VAC3 p3 0 dc 1.5 ac 1
XMN2 p3 0 z 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMP2 p3 vdda z vdda sg13_hv_pmos w=10u l=0.45u ng=2
RZ z 0 1g
.control
let k = 0
foreach vx 1.0 1.5 2.0 2.5
  alter VX dc = $vx
  op
  let r = (v(x)-v(y))/10e-6
  echo "rtg_at_$&k = $&r"
  let k = k + 1
end
alter VX dc = 1.0
ac dec 5 1e5 1e6
let ch = abs(imag(i(VAC1)))/(2*pi*frequency)*1e15
let cs = abs(imag(i(VAC2)))/(2*pi*frequency)*1e15
let cj = abs(imag(i(VAC3)))/(2*pi*frequency)*1e15
let ch0 = ch[0]
let cs0 = cs[0]
let cj0 = cj[0]
echo "c_rhigh_ff = $&ch0"
echo "c_rsil_ff = $&cs0"
echo "c_tg_ff = $&cj0"
.endc
.end
