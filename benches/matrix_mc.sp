Alnorm matrix_mc: the feedback matrix's largest code step over every code, at 100 uA, in mismatch
* The step figure of the mismatch samples (row step_mc). The matrix alone, as the TIA uses it: A
* held at VCM = 1.0 V (the virtual ground), 100 uA pushed into B (as the op-amp's output does at
* 100 uA of photocurrent), R(k) = (V(B) - V(A)) / 100 uA. The TG gates come from bench sources at
* VDDA and 0 through 1 kOhm, as the level shifters hold them (ac, loop and noise check those
* levels within 0.1 V of the rails on the whole TIA). With no latch in the deck, a DC sweep of the
* code converges from one code to the next; the whole TIA's own code steps are the range bench's, at
* the five corners, and trim_mc's search runs on the whole TIA in the same 20 samples.
* step_max_pct = max |R(k+1) - R(k)| / R(k) over k = 0..254 (`python3 benches/measure.py matrix_mc`).
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
CDD vdda 0 100n
VCM a 0 1.0
IT 0 b 100u
XDUT a b g7 g7b g6 g6b g5 g5b g4 g4b g3 g3b g2 g2b g1 g1b g0 g0b vdda 0 matrix
* the code as a number on node code_sel (swept 0..255), each bit a gate pair at VDDA and 0
VCODE code_sel 0 0
.func bit(k) {floor((v(code_sel) + 0.5) / 2**k) - 2 * floor((v(code_sel) + 0.5) / 2**(k + 1))}
BG7 g7s 0 V = {vdd} * bit(7)
BG6 g6s 0 V = {vdd} * bit(6)
BG5 g5s 0 V = {vdd} * bit(5)
BG4 g4s 0 V = {vdd} * bit(4)
BG3 g3s 0 V = {vdd} * bit(3)
BG2 g2s 0 V = {vdd} * bit(2)
BG1 g1s 0 V = {vdd} * bit(1)
BG0 g0s 0 V = {vdd} * bit(0)
BG7B g7bs 0 V = {vdd} * (1 - bit(7))
BG6B g6bs 0 V = {vdd} * (1 - bit(6))
BG5B g5bs 0 V = {vdd} * (1 - bit(5))
BG4B g4bs 0 V = {vdd} * (1 - bit(4))
BG3B g3bs 0 V = {vdd} * (1 - bit(3))
BG2B g2bs 0 V = {vdd} * (1 - bit(2))
BG1B g1bs 0 V = {vdd} * (1 - bit(1))
BG0B g0bs 0 V = {vdd} * (1 - bit(0))
RG7 g7s g7 1k
RG6 g6s g6 1k
RG5 g5s g5 1k
RG4 g4s g4 1k
RG3 g3s g3 1k
RG2 g2s g2 1k
RG1 g1s g1 1k
RG0 g0s g0 1k
RG7B g7bs g7b 1k
RG6B g6bs g6b 1k
RG5B g5bs g5b 1k
RG4B g4bs g4b 1k
RG3B g3bs g3b 1k
RG2B g2bs g2b 1k
RG1B g1bs g1b 1k
RG0B g0bs g0b 1k

.control
set wr_singlescale
set wr_vecnames
save a b
dc vcode 0 255 1
let r_ohm = (v(b) - v(a)) / 100e-6
wrdata matrix_mc.txt r_ohm
.endc
.end
