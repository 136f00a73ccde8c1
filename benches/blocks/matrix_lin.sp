* matrix_lin: the matrix's R at 150 uA (VOUT up to 2.5 V) against 100 uA at every code; lin150_pct over the codes
* with R(100 uA) in 9.5..10.5 kOhm (where the trim lands), lin150_all_pct over every code.
* A is held at VCM = 1.0 V; the current is pushed into B (as the op-amp output does);
* R = (V(B) - V(A))/I. Gates from bench sources: Gk = {vdd}*bit, GkB = {vdd}*(1 - bit).
.param code=0
.param vdda_v={vdd}
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VCM vcm 0 1.0
RCM vcm a 1
IT 0 b dc 100u
XDUT a b g7 g7b g6 g6b g5 g5b g4 g4b g3 g3b g2 g2b g1 g1b g0 g0b vdda 0 matrix
* next stage on B: comparator input and the 1 pF of the following stage
CB b 0 1p
VG7 g7 0 {vdda_v*(floor(code/128)-2*floor(code/256))}
VG7B g7b 0 {vdda_v*(1-(floor(code/128)-2*floor(code/256)))}
VG6 g6 0 {vdda_v*(floor(code/64)-2*floor(code/128))}
VG6B g6b 0 {vdda_v*(1-(floor(code/64)-2*floor(code/128)))}
VG5 g5 0 {vdda_v*(floor(code/32)-2*floor(code/64))}
VG5B g5b 0 {vdda_v*(1-(floor(code/32)-2*floor(code/64)))}
VG4 g4 0 {vdda_v*(floor(code/16)-2*floor(code/32))}
VG4B g4b 0 {vdda_v*(1-(floor(code/16)-2*floor(code/32)))}
VG3 g3 0 {vdda_v*(floor(code/8)-2*floor(code/16))}
VG3B g3b 0 {vdda_v*(1-(floor(code/8)-2*floor(code/16)))}
VG2 g2 0 {vdda_v*(floor(code/4)-2*floor(code/8))}
VG2B g2b 0 {vdda_v*(1-(floor(code/4)-2*floor(code/8)))}
VG1 g1 0 {vdda_v*(floor(code/2)-2*floor(code/4))}
VG1B g1b 0 {vdda_v*(1-(floor(code/2)-2*floor(code/4)))}
VG0 g0 0 {vdda_v*(code-2*floor(code/2))}
VG0B g0b 0 {vdda_v*(1-(code-2*floor(code/2)))}
.control
let r1 = vector(256)
let r15 = vector(256)
let i = 0
while i < 256
  alterparam code = $&i
  reset
  alter IT dc = 100u
  op
  let r1[i] = (v(b) - v(a))/100e-6
  alter IT dc = 150u
  op
  let r15[i] = (v(b) - v(a))/150e-6
  let i = i + 1
end
let dev = abs(r15/r1 - 1)*100*(r1 gt 9500)*(r1 lt 10500)
let lin150_pct = vecmax(dev)
let devall = abs(r15/r1 - 1)*100
let lin150_all_pct = vecmax(devall)
echo "lin150_pct = $&lin150_pct"
echo "lin150_all_pct = $&lin150_all_pct"
.endc
.end
