# range: the large steps at slow_hot not settled within a phase

**Seen.** CI of commit a71197e (2026-12-24): the range bench at slow_hot printed no step figure,
unsettled_codes = 112 (codes 16 to 127; no code clipped). The other four corners printed theirs.
In the dark phase after a lit one, VOUT falls 1.57 V (from 2.57 V, with VDDA at 3.0 V) and its
value 10 ns before the phase's end differed from the value 60 ns earlier by 105 uV, against the
guard's 100 uV: a ring of about 10 MHz, 6.9 mV, -0.67 mV, +0.17 mV at 20 ns steps, still decaying.

**Cause.** The bench's phase, 300 ns (code period 0.9 us), is short for the op-amp's large-signal
recovery from near its upper limit at ss, 3.0 V, 125 C. Neither the VCM buffer (its first design, or
its hold switch in place of the 100 kOhm) nor TG_b (shorted) changed the 105 uV, in copies of the
run's deck cut after code 16.

**Fix.** The bench's accuracy, not the guard: code period 1.2 us (benches/range.sp, TCODE in
benches/measure.py), 400 ns a phase. The same copy with 1.2 us left 1.5 uV between the two samples
at codes 10 to 16.
