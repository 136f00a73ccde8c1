Alnorm range: transimpedance at every code, 0, 50 and 100 uA, with the virtual-ground guard
* Normal mode. A transient counts the code through 0..255 (D0 toggles every code period T, D7
* once, 1 ns edges through 1 kOhm, a logic output), so every latch of the level shifters switches as
* in the field; within each code the photocurrent is 0, 50 and 100 uA for T/3 each (50 ns edges,
* as the trim bench's photodiode; 5 ns edges stopped two mismatch runs with 'timestep too small').
* A DC sweep of the code needed ngspice's gmin stepping at most codes in mismatch runs and once
* fell back to a transient operating point with a latch unresolved (doc/notes/range-dc-sweep.md).
* R(k) = (VOUT(100 uA) - VOUT(0)) / 100 uA, each VOUT taken 10 ns before the end of its phase.
* Maximum time step 8 ns: at 20 ns the integration error alone moved VOUT by up to 160 uV in
* the last 60 ns of a phase (ff, 3.6 V, 125 C, passives wcs), against the 100 uV settled test;
* 8 ns leaves 20 uV there for a fifth more time (doc/notes/range-time-step.md).
* Guard: at every code the summing node must move less than 2 mV from dark to 100 uA (and sit
* within 20 mV of VCM dark: the op-amp's offset is a few mV and does not move), VOUT stay below
* VDDA - 0.25 V, and VOUT dark and lit be settled (within 100 uV of its value 60 ns earlier); if
* any code clips or is unsettled the step figure is not printed (a missing figure fails its row),
* and clipped_codes and unsettled_codes say how many; r_50_100_max_pct likewise needs the 50 uA
* VOUT settled (unsettled_half_codes).
* cover_low_pct = (1 - 10k / R(0)) * 100; cover_high_pct = (10k / R(255) - 1) * 100;
* step_max_pct = max |R(k+1) - R(k)| / R(k) * 100 over k = 0..254.
* The deck writes its waveform (range_wave.txt); the post script `python3 benches/measure.py range`
* computes and prints the figures, and code_10k, the highest code whose R is still above 10 kOhm,
* where the search should land, and r_50_100_max_pct, the largest |R(k) at 100 uA / R(k) at
* 50 uA - 1| over codes 0..100 (a code near clipping shows there first).
.include benches/lib/normal_env.spice
* the code period: the same 1.2 us as TCODE in benches/measure.py; 0.9 us left a large step at
* slow_hot 105 uV from settled (doc/notes/range-settle-slow-hot.md)
.param tcode = 1.2u

.include benches/lib/counter.spice
* photocurrent drawn out of IIN: 50 uA from T/3 and 50 uA more from 2T/3 in every code period
IPA IIN 0 PULSE(0 50u {tcode/3} 50n 50n {2*tcode/3 - 50n} {tcode})
IPB IIN 0 PULSE(0 50u {2*tcode/3} 50n 50n {tcode/3 - 50n} {tcode})

.control
set wr_singlescale
set wr_vecnames
save VOUT xdut.s VCM VDDA
tran 5n 307.2u 0 8n
let vout = v(VOUT)
* vg: the summing node S (the op-amp's - input) from VCM; IIN reaches S through the divider's
* TG_b in range 1, whose drop (about 10 mV at 100 uA) is not the op-amp's
let vg = v(xdut.s) - v(VCM)
let vdda_v = v(VDDA)
wrdata range_wave.txt vout vg vdda_v
.endc
.end
