* matrix_carry: the matrix alone at 100 uA, codes 0 and 255 and each carry 2^k - 1 -> 2^k
* A is held at 1.0 V; 100 uA is pushed into B; R = (V(B) - V(A)) / 100 uA.
* step_carry_max_pct = max over k = 0..7 of |R(2^k) - R(2^k - 1)| / R(2^k - 1) * 100.
* the extracted resistor bodies are floating nodes: a 1 TOhm shunt lets each .op converge
.option rshunt=1e12
.param code=0
.param vdda_v={vdd}
* supply and summing node from the bench
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VCM vcm 0 1.0
RCM vcm a 1
IT 0 b 100u
XDUT a b g7 g7b g6 g6b g5 g5b g4 g4b g3 g3b g2 g2b g1 g1b g0 g0b vdda 0 matrix
* gates from VDDA or 0 through 200 Ohm, as a level shifter drives them
.param b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
VG7 s7 0 {vdda_v*b7}
VG7B s7b 0 {vdda_v*(1-b7)}
VG6 s6 0 {vdda_v*b6}
VG6B s6b 0 {vdda_v*(1-b6)}
VG5 s5 0 {vdda_v*b5}
VG5B s5b 0 {vdda_v*(1-b5)}
VG4 s4 0 {vdda_v*b4}
VG4B s4b 0 {vdda_v*(1-b4)}
VG3 s3 0 {vdda_v*b3}
VG3B s3b 0 {vdda_v*(1-b3)}
VG2 s2 0 {vdda_v*b2}
VG2B s2b 0 {vdda_v*(1-b2)}
VG1 s1 0 {vdda_v*b1}
VG1B s1b 0 {vdda_v*(1-b1)}
VG0 s0 0 {vdda_v*b0}
VG0B s0b 0 {vdda_v*(1-b0)}
RG7 s7 g7 200
RG7B s7b g7b 200
RG6 s6 g6 200
RG6B s6b g6b 200
RG5 s5 g5 200
RG5B s5b g5b 200
RG4 s4 g4 200
RG4B s4b g4b 200
RG3 s3 g3 200
RG3B s3b g3b 200
RG2 s2 g2 200
RG2B s2b g2b 200
RG1 s1 g1 200
RG1B s1b g1b 200
RG0 s0 g0 200
RG0B s0b g0b 200
.control
* codes: 0, 1, then 2^k - 1 and 2^k for k = 1..7, then 255
let codes = vector(17)
let codes[0] = 0
let codes[1] = 1
let k = 1
while k < 8
  let codes[2*k] = 2^k - 1
  let codes[2*k+1] = 2^k
  let k = k + 1
end
let codes[16] = 255
let rr = vector(17)
let i = 0
while i < 17
  let c = codes[i]
  alterparam code = $&c
  reset
  op
  let rr[i] = (v(b) - v(a))/100e-6
  let i = i + 1
end
* carries: pairs (codes[2k], codes[2k+1]) for k = 0..7
let pct = vector(8)
let k = 0
while k < 8
  let rlo = rr[2*k]
  let rhi = rr[2*k+1]
  let pct[k] = abs(rhi - rlo)/rlo*100
  let pk = pct[k]
  echo "carry $&k: R $&rlo -> $&rhi Ohm, $&pk %"
  let k = k + 1
end
let step_carry_max_pct = vecmax(pct)
let r0_kohm = rr[0]/1000
let r255_kohm = rr[16]/1000
echo "step_carry_max_pct = $&step_carry_max_pct"
echo "r0_kohm = $&r0_kohm"
echo "r255_kohm = $&r255_kohm"
.endc
.end
