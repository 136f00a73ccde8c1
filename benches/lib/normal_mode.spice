* Alnorm bench environment, normal mode: shared by the ac, loop, noise, supply, startup and drift
* benches: benches/lib/normal_env.spice (supplies, references, the idle tester, photodiode
* capacitance, load and the IP), and the fused code on D7..D0 as static VDDD levels through 1 kOhm
* (a logic output). The benches set the code with `alterparam code = N` and `reset` in .control.
.include benches/lib/normal_env.spice

* the code as a number on node code_sel (a bench knob, 0..255), split into bits
.param code = 0
VCODE code_sel 0 {code}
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


* Start every operating point with each level shifter's latch on the side its input sets: a
* failed operating point falls back to a transient one that can leave a latch unresolved, and the
* AC analyses linearise around it. Gk = outi = VDDA when bit k is set, GkB = outbi = 0.
.nodeset v(xdut.g7)={vdd*(floor(code/128)-2*floor(code/256))} v(xdut.g7b)={vdd*(1-floor(code/128)+2*floor(code/256))}
.nodeset v(xdut.g6)={vdd*(floor(code/64)-2*floor(code/128))} v(xdut.g6b)={vdd*(1-floor(code/64)+2*floor(code/128))}
.nodeset v(xdut.g5)={vdd*(floor(code/32)-2*floor(code/64))} v(xdut.g5b)={vdd*(1-floor(code/32)+2*floor(code/64))}
.nodeset v(xdut.g4)={vdd*(floor(code/16)-2*floor(code/32))} v(xdut.g4b)={vdd*(1-floor(code/16)+2*floor(code/32))}
.nodeset v(xdut.g3)={vdd*(floor(code/8)-2*floor(code/16))} v(xdut.g3b)={vdd*(1-floor(code/8)+2*floor(code/16))}
.nodeset v(xdut.g2)={vdd*(floor(code/4)-2*floor(code/8))} v(xdut.g2b)={vdd*(1-floor(code/4)+2*floor(code/8))}
.nodeset v(xdut.g1)={vdd*(floor(code/2)-2*floor(code/4))} v(xdut.g1b)={vdd*(1-floor(code/2)+2*floor(code/4))}
.nodeset v(xdut.g0)={vdd*(code-2*floor(code/2))} v(xdut.g0b)={vdd*(1-code+2*floor(code/2))}
.nodeset v(xdut.xls7.outi)={vdd*(floor(code/128)-2*floor(code/256))} v(xdut.xls7.outbi)={vdd*(1-floor(code/128)+2*floor(code/256))}
.nodeset v(xdut.xls6.outi)={vdd*(floor(code/64)-2*floor(code/128))} v(xdut.xls6.outbi)={vdd*(1-floor(code/64)+2*floor(code/128))}
.nodeset v(xdut.xls5.outi)={vdd*(floor(code/32)-2*floor(code/64))} v(xdut.xls5.outbi)={vdd*(1-floor(code/32)+2*floor(code/64))}
.nodeset v(xdut.xls4.outi)={vdd*(floor(code/16)-2*floor(code/32))} v(xdut.xls4.outbi)={vdd*(1-floor(code/16)+2*floor(code/32))}
.nodeset v(xdut.xls3.outi)={vdd*(floor(code/8)-2*floor(code/16))} v(xdut.xls3.outbi)={vdd*(1-floor(code/8)+2*floor(code/16))}
.nodeset v(xdut.xls2.outi)={vdd*(floor(code/4)-2*floor(code/8))} v(xdut.xls2.outbi)={vdd*(1-floor(code/4)+2*floor(code/8))}
.nodeset v(xdut.xls1.outi)={vdd*(floor(code/2)-2*floor(code/4))} v(xdut.xls1.outbi)={vdd*(1-floor(code/2)+2*floor(code/4))}
.nodeset v(xdut.xls0.outi)={vdd*(code-2*floor(code/2))} v(xdut.xls0.outbi)={vdd*(1-code+2*floor(code/2))}
.nodeset v(xdut.ten)={vdd*test_mode} v(xdut.tenb)={vdd*(1-test_mode)}
.nodeset v(xdut.xlst.outi)={vdd*test_mode} v(xdut.xlst.outbi)={vdd*(1-test_mode)}
.nodeset v(xdut.rg)={vdd*range_mode} v(xdut.rgb)={vdd*(1-range_mode)}
.nodeset v(xdut.xlsr.outi)={vdd*range_mode} v(xdut.xlsr.outbi)={vdd*(1-range_mode)}
.nodeset v(xdut.rgl)={vdd*range_mode} v(xdut.rglb)={vdd*(1-range_mode)}
* running: PD low, its level shifter's outputs at their rails, S's power-down switch's gate on S
.nodeset v(xdut.pdh)=0 v(xdut.pdhb)={vdd} v(xdut.xlsp.outi)=0 v(xdut.xlsp.outbi)={vdd}
* and the analog nodes at VCM (the summing node, the photodiode node, VCMB held by the VCM buffer's
* 100 kOhm in range 1) with VOUT dark: the drift bench's operating point at 60 C once failed every
* stepping without them (doc/notes/trim-timestep-rshunt.md)
.nodeset v(xdut.s)=1 v(IIN)=1 v(xdut.vcmb)=1 v(VOUT)=1 v(xdut.pgs)=1
