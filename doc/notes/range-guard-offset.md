# range: the virtual-ground guard read the op-amp's offset as clipping

**Seen.** `signoff sim signoff/alnorm.toml range --corner tt` with 20 mismatch samples (row
step_mc, schematic): 3 of 20 samples printed no step figure; sample 3 had clipped_codes = 256,
its summing node at -2.09 mV from VCM at every code, dark and lit alike.

**Cause.** The guard asked for V(IIN) within 2 mV of VCM. The op-amp's random offset (sigma
about 1 mV) puts the summing node a few mV off VCM at every code without any clipping; a guard
on the absolute level mistakes that for the op-amp leaving its range.

**Fix.** A code clips when its summing node moves more than 2 mV between 0 and 100 uA (what an
op-amp out of its range does), when it sits more than 20 mV off VCM dark, or when VOUT is above
VDDA - 0.25 V (benches/measure.py, tests in tests/test_measure.py, both signs of offset).

## The guard read IIN, which range 2's divider moved away from S

**Seen.** CI of commit 3f63ac9 (2026-12-24): the range bench printed no step figure at any corner,
clipped_codes = 256; VOUT and R(k) were right (13.45 kOhm at code 0, tt).

**Cause.** The guard's node was IIN. Since range 2, IIN reaches the summing node S through the
divider's TG_b in range 1, about 100 Ohm: at 100 uA IIN sits 10 mV below S, and the guard took
that for the op-amp leaving its range.

**Fix.** benches/range.sp reads the summing node itself, xdut.s, against VCM.
