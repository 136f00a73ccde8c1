* Alnorm bench environment, normal mode: shared by the ac, loop, noise, supply, startup and drift
* benches: benches/lib/normal_env.spice (supplies, references, the idle tester, photodiode
* capacitance, load and the IP), and the fused code on D7..D0 as static VDDD levels through 1 kOhm
* (a logic output). The benches set the code with `alter vcode dc = N` in .control.
.include benches/lib/normal_env.spice

* the code as a number on node code_sel (a bench knob, 0..255), split into bits
VCODE code_sel 0 0
BD7 d7_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 128) - 2 * floor((v(code_sel) + 0.5) / 256))
BD6 d6_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 64) - 2 * floor((v(code_sel) + 0.5) / 128))
BD5 d5_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 32) - 2 * floor((v(code_sel) + 0.5) / 64))
BD4 d4_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 16) - 2 * floor((v(code_sel) + 0.5) / 32))
BD3 d3_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 8) - 2 * floor((v(code_sel) + 0.5) / 16))
BD2 d2_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 4) - 2 * floor((v(code_sel) + 0.5) / 8))
BD1 d1_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 2) - 2 * floor((v(code_sel) + 0.5) / 4))
BD0 d0_src 0 V = {vddd} * (floor((v(code_sel) + 0.5) / 1) - 2 * floor((v(code_sel) + 0.5) / 2))
RD7 d7_src D7 1k
RD6 d6_src D6 1k
RD5 d5_src D5 1k
RD4 d4_src D4 1k
RD3 d3_src D3 1k
RD2 d2_src D2 1k
RD1 d1_src D1 1k
RD0 d0_src D0 1k

