* resfit: temperature fit of rhigh and rsil (heads included) and of the matrix's composite, -40 to 125 C
* Each device is held at 0.1 V (no self-heating) and its current read over a .dc TEMP sweep.
* Fit per material: R(T) = R27 (1 + a dT + b dT^2), dT = T - 27, least squares over 34 points.
* Two lengths of each material give the head (contact) resistance: R = rsh L/W + 2 Rhead.

.param vt=0.1
VH1 h1 0 {vt}
XRH1 h1 0 0 rhigh w=2u l=4u b=0
VH2 h2 0 {vt}
XRH2 h2 0 0 rhigh w=2u l=16u b=0
VS1 s1 0 {vt}
XRS1 s1 0 0 rsil w=2u l=60u b=0
VS2 s2 0 {vt}
XRS2 s2 0 0 rsil w=2u l=240u b=0
* composite of the matrix: R_N7 of ip/matrix.spice, nine rhigh pieces 20.436u x 4u in series
* (mismatch, doc/notes/matrix-mismatch-attempt3.md) + rsil 0.5u x 131.04u
VC cp 0 {vt}
XRCH1 cp ch1 0 rhigh w=20.436u l=4u b=0
XRCH2 ch1 ch2 0 rhigh w=20.436u l=4u b=0
XRCH3 ch2 ch3 0 rhigh w=20.436u l=4u b=0
XRCH4 ch3 ch4 0 rhigh w=20.436u l=4u b=0
XRCH5 ch4 ch5 0 rhigh w=20.436u l=4u b=0
XRCH6 ch5 ch6 0 rhigh w=20.436u l=4u b=0
XRCH7 ch6 ch7 0 rhigh w=20.436u l=4u b=0
XRCH8 ch7 ch8 0 rhigh w=20.436u l=4u b=0
XRCH9 ch8 cm 0 rhigh w=20.436u l=4u b=0
XRCS cm 0 0 rsil w=0.5u l=131.04u b=0

.control
dc temp -40 125 5
let t = vector(34)*5 - 40
let x = t - 27
let n = length(x)
* resistances
let rh1 = 0.1/(-i(VH1))
let rh2 = 0.1/(-i(VH2))
let rs1 = 0.1/(-i(VS1))
let rs2 = 0.1/(-i(VS2))
let rc = 0.1/(-i(VC))
let rch = (v(cp)-v(cm))/(-i(VC))
let rcs = v(cm)/(-i(VC))
* index of 27 C: sweep step 5 from -40 gives -40,-35,..,25,30: interpolate 27 C
let i25 = 13
let i30 = 14
let w27 = 0.4
* least squares with no intercept on y = R/R27 - 1
let sxx = mean(x*x)*n
let sx3 = mean(x*x*x)*n
let sx4 = mean(x*x*x*x)*n
let det = sxx*sx4 - sx3*sx3
* rhigh (long device, l=16u)
let r27 = rh2[13] + 0.4*(rh2[14]-rh2[13])
let y = rh2/r27 - 1
let sxy = mean(x*y)*n
let sx2y = mean(x*x*y)*n
let a_rhigh = (sxy*sx4 - sx2y*sx3)/det
let b_rhigh = (sxx*sx2y - sx3*sxy)/det
* rsil (long device, l=240u)
let r27s = rs2[13] + 0.4*(rs2[14]-rs2[13])
let y = rs2/r27s - 1
let sxy = mean(x*y)*n
let sx2y = mean(x*x*y)*n
let a_rsil = (sxy*sx4 - sx2y*sx3)/det
let b_rsil = (sxx*sx2y - sx3*sxy)/det
let a_rhigh_ppm = a_rhigh*1e6
let b_rhigh_ppm = b_rhigh*1e6
let a_rsil_ppm = a_rsil*1e6
let b_rsil_ppm = b_rsil*1e6
echo "a_rhigh_ppm = $&a_rhigh_ppm"
echo "b_rhigh_ppm = $&b_rhigh_ppm"
echo "a_rsil_ppm = $&a_rsil_ppm"
echo "b_rsil_ppm = $&b_rsil_ppm"
* does the sweep really move the resistors? card: rhigh -40 C / 27 C
let card_h_m40 = 1 + 2300e-6*67 + 2.1e-6*67*67
let sim_h_m40 = rh2[0]/r27
let card_h_125 = 1 + 2300e-6*(-98) + 2.1e-6*98*98
let sim_h_125 = rh2[33]/r27
echo "rhigh_m40_over_27_sim = $&sim_h_m40"
echo "rhigh_m40_over_27_card = $&card_h_m40"
echo "rhigh_125_over_27_sim = $&sim_h_125"
echo "rhigh_125_over_27_card = $&card_h_125"
* 27 C values and heads
let rh1_27 = rh1[13] + 0.4*(rh1[14]-rh1[13])
let rs1_27 = rs1[13] + 0.4*(rs1[14]-rs1[13])
let rsh_h = (r27 - rh1_27)/6
let head_h = (rh1_27 - 2*rsh_h)/2
let rsh_s = (r27s - rs1_27)/90
let head_s = (rs1_27 - 30*rsh_s)/2
echo "rhigh_sq_ohm = $&rsh_h"
echo "rhigh_head_ohm = $&head_h"
echo "rsil_sq_ohm = $&rsh_s"
echo "rsil_head_ohm = $&head_s"
* composite
let rc27 = rc[13] + 0.4*(rc[14]-rc[13])
let rch27 = rch[13] + 0.4*(rch[14]-rch[13])
let rcs27 = rcs[13] + 0.4*(rcs[14]-rcs[13])
let ratio_27 = rcs27/rch27
let rc_kohm = rc27/1000
echo "rcomp_kohm = $&rc_kohm"
echo "ratio_27 = $&ratio_27"
let pp_pct = (vecmax(rc) - vecmin(rc))/rc27*100
echo "pp_pct = $&pp_pct"
* vertex from the composite's own fit
let y = rc/rc27 - 1
let sxy = mean(x*y)*n
let sx2y = mean(x*x*y)*n
let ac = (sxy*sx4 - sx2y*sx3)/det
let bc = (sxx*sx2y - sx3*sxy)/det
let vertex_c = 27 - ac/(2*bc)
echo "vertex_c = $&vertex_c"
.endc
.end
