Alnorm range_mc: the largest code step over every code, 0 and 100 uA, with the virtual-ground guard
* The range bench without its 50 uA phase, for the mismatch samples, whose one figure is the step:
* the code counts through 0..255 in a transient (benches/lib/counter.spice), and within each code
* the photocurrent is 0 and then 100 uA for T/2 each (50 ns edges). R(k), the guard and the settled
* test are the range bench's (`python3 benches/measure.py range_mc`); a clipped or unsettled code
* leaves the step figure out.
.include benches/lib/normal_env.spice
* the code period: the same 0.6 us as TCODE_MC in benches/measure.py
.param tcode = 0.6u
.include benches/lib/counter.spice
* photocurrent drawn out of IIN: 100 uA from T/2 in every code period
IPD IIN 0 PULSE(0 100u {tcode/2} 50n 50n {tcode/2 - 50n} {tcode})

.control
set wr_singlescale
set wr_vecnames
save VOUT IIN VCM VDDA
* 8 ns maximum step, as the range bench (doc/notes/range-time-step.md)
tran 5n 153.6u 0 8n
let vout = v(VOUT)
let vg = v(IIN) - v(VCM)
let vdda_v = v(VDDA)
wrdata range_wave.txt vout vg vdda_v
.endc
.end
