Alnorm range: transimpedance at every code, 0 and 100 uA, with the virtual-ground guard (R2)
* Normal mode, DC sweeps of the code 0..255, dark and at 100 uA. R(k) = (VOUT(100 uA) - VOUT(0)) / 100 uA.
* Guard: at every code the summing node must move less than 2 mV from dark to 100 uA (and sit
* within 20 mV of VCM dark: the op-amp's offset is a few mV and does not move), and VOUT stay
* below VDDA - 0.25 V; if any code clips (op-amp out of its range) the step figure is not printed
* (a missing figure fails its row), and clipped_codes says how many codes clipped.
* cover_low_pct = (1 - 10k / R(0)) * 100; cover_high_pct = (10k / R(255) - 1) * 100;
* step_max_pct = max |R(k+1) - R(k)| / R(k) * 100 over k = 0..254.
* The deck writes its tables (range_dark.txt with VDDA, range_lit.txt, range_half.txt); the post script
* `python3 benches/measure.py range` computes and prints the figures, and code_10k, the highest
* code whose R is still above 10 kOhm, where the search should land (R8), and r_50_100_max_pct,
* the largest |R(k) at 100 uA / R(k) at 50 uA - 1| over codes 0..100 (R2: a code near clipping
* shows there first).
.include benches/lib/normal_mode.spice
IPD IIN 0 0

.control
set wr_singlescale
set wr_vecnames
save VOUT IIN VCM VDDA
alter ipd dc = 0
dc vcode 0 255 1
let vout = v(VOUT)
let vg = v(IIN) - v(VCM)
let vdda_v = v(VDDA)
wrdata range_dark.txt vout vg vdda_v
alter ipd dc = 100u
dc vcode 0 255 1
let vout = v(VOUT)
let vg = v(IIN) - v(VCM)
wrdata range_lit.txt vout vg
alter ipd dc = 50u
dc vcode 0 255 1
let vout = v(VOUT)
let vg = v(IIN) - v(VCM)
wrdata range_half.txt vout vg
.endc
.end
