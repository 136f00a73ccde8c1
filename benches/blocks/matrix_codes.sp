* matrix_codes: every code of the feedback matrix at 100 uA (R0, R255, largest step, DNL, code nearest 10 kOhm)
* A is held at VCM = 1.0 V; 100 uA is pushed into B (as the op-amp output does in test mode);
* R = (V(B) - V(A))/100 uA. Gates from bench sources: Gk = {vdd}*bit, GkB = {vdd}*(1 - bit).
.param code=0
.param vdda_v={vdd}
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VCM vcm 0 1.0
RCM vcm a 1
IT 0 b 100u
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
let rr = vector(256)
let i = 0
while i < 256
  alterparam code = $&i
  reset
  op
  let rr[i] = (v(b) - v(a))/100e-6
  let i = i + 1
end
let r0_kohm = rr[0]/1000
let r255_kohm = rr[255]/1000
let lsb = (rr[0] - rr[255])/255
let stp = vector(255)
let pct = vector(255)
let i = 0
while i < 255
  let stp[i] = rr[i] - rr[i+1]
  let pct[i] = abs(stp[i])/rr[i]*100
  let i = i + 1
end
let step_max_pct = vecmax(pct)
let step_min_ohm = vecmin(stp)
let dnl = stp/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let lsb_ohm = lsb
let dev = abs(rr - 10000)
let dmin = vecmin(dev)
let code_10k = 0
let i = 0
while i < 256
  if dev[i] = dmin
    let code_10k = i
  end
  let i = i + 1
end
let r_10k_kohm = rr[code_10k]/1000
let cover_low_pct = (1 - 10000/rr[0])*100
let cover_high_pct = (10000/rr[255] - 1)*100
* single-bit weights in LSB (code 0 minus code 2^k), for the model comparison
let w7 = (rr[0]-rr[128])/lsb
let w6 = (rr[0]-rr[64])/lsb
let w5 = (rr[0]-rr[32])/lsb
let w4 = (rr[0]-rr[16])/lsb
let w3 = (rr[0]-rr[8])/lsb
let w2 = (rr[0]-rr[4])/lsb
let w1 = (rr[0]-rr[2])/lsb
let w0 = (rr[0]-rr[1])/lsb
echo "w7_lsb = $&w7"
echo "w6_lsb = $&w6"
echo "w5_lsb = $&w5"
echo "w4_lsb = $&w4"
echo "w3_lsb = $&w3"
echo "w2_lsb = $&w2"
echo "w1_lsb = $&w1"
echo "w0_lsb = $&w0"
echo "r0_kohm = $&r0_kohm"
echo "r255_kohm = $&r255_kohm"
echo "lsb_ohm = $&lsb_ohm"
echo "step_max_pct = $&step_max_pct"
echo "step_min_ohm = $&step_min_ohm"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "code_10k = $&code_10k"
echo "r_10k_kohm = $&r_10k_kohm"
echo "cover_low_pct = $&cover_low_pct"
echo "cover_high_pct = $&cover_high_pct"
.endc
.end
