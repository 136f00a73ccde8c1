* matrix_temp: drift of the matrix at code 157 (nearest 10 kOhm at tt) from -40 to 125 C, and its capacitance to VSS
* 100 uA into B, A at 1.0 V; pp_pct over a .dc TEMP sweep; vertex from a quadratic fit.
* cap_ff: A and B tied, driven by an AC source, gates static; C = Im(I)/(2 pi f) at 100 kHz, at code 157
* (cap_ff) and at the code ends, 0 (every TG off, cap0_ff) and 255 (every TG on, cap255_ff).
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VCM vcm 0 1.0
RCM vcm a 1
IT 0 b 100u
XDUT a b vdda 0 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda vdda 0 vdda 0 matrix
* second copy for the capacitance, same code, A and B driven together
VAC ac1 0 dc 1.5 ac 1
XCAP ac1 ac1 vdda 0 0 vdda 0 vdda vdda 0 vdda 0 vdda 0 0 vdda vdda 0 vdda 0 matrix
VAC0 ac0 0 dc 1.5 ac 1
XCAP0 ac0 ac0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 matrix
VAC255 ac255 0 dc 1.5 ac 1
XCAP255 ac255 ac255 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 matrix
.control
dc temp -40 125 5
let t = vector(34)*5 - 40
let r = (v(b) - v(a))/100e-6
let r27 = r[13] + 0.4*(r[14]-r[13])
let pp_pct = (vecmax(r) - vecmin(r))/r27*100
let x = t - 27
let n = length(x)
let y = r/r27 - 1
let sxx = mean(x*x)*n
let sx3 = mean(x*x*x)*n
let sx4 = mean(x*x*x*x)*n
let sxy = mean(x*y)*n
let sx2y = mean(x*x*y)*n
let det = sxx*sx4 - sx3*sx3
let ac = (sxy*sx4 - sx2y*sx3)/det
let bc = (sxx*sx2y - sx3*sxy)/det
let vertex_c = 27 - ac/(2*bc)
let r27_kohm = r27/1000
echo "r27_kohm = $&r27_kohm"
echo "pp_pct = $&pp_pct"
echo "vertex_c = $&vertex_c"
ac dec 5 1e5 1e6
let c = abs(imag(i(VAC)))/(2*pi*frequency)*1e15
let cap_ff = c[0]
echo "cap_ff = $&cap_ff"
let c0 = abs(imag(i(VAC0)))/(2*pi*frequency)*1e15
let c255 = abs(imag(i(VAC255)))/(2*pi*frequency)*1e15
let cap0_ff = c0[0]
let cap255_ff = c255[0]
echo "cap0_ff = $&cap0_ff"
echo "cap255_ff = $&cap255_ff"
.endc
.end
