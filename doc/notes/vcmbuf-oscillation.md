# vcmbuf: a 16 MHz oscillation in range 2, dark

**Seen.** The trim bench at tt (schematic, 2026-12-24) met every range 2 row, but its run was slow
(95 s for `make trim`) and the ac bench showed 12 to 17 dB of peaking in Zt2(f). VOUT over range 2's
dark window (58.5-59 us) swung 71 mV peak to peak; at 100 uA and 600 uA it was quiet. A normal-mode
run at code 162, range 2, 100 uA stepped to 0 at 1 us, kept oscillating to the end (4 us): VCMB
39 mV and VOUT 71 mV peak to peak, period 64 ns (16 MHz). Zt2 came out right only because the
trim bench averages VOUT over its windows.

**Cause.** The first VCM buffer (tail 100 uA, PMOS pair 800u/0.5u, output device XM8 over a 20 uA
sink) has its output pole at XM8's gm. With no load current XM8 ran at 20 uA, its gm a tenth of
what it has at 450 uA, and the loop, compensated for the loaded case, had too little margin: a
step of the photocurrent to zero started a limit cycle in which XM8 cut off in each period.

**Fix.** The buffer re-sized for the no-load case (ip/vcmbuf.spice): tail 60 uA, pair 240u/1u,
cascodes and mirror at 12.5 uA, and a 40 uA sink under XM8. Its block bench
(benches/blocks/vcmbuf.sp, tt) gives 60 deg of phase margin with no load, 76 deg at 75 uA and
89 deg at 450 uA. The same step run stays quiet (VCMB and VOUT below 1 uV peak to peak from 2 us);
the trim bench's range 2 windows are within 6 uV, `make trim` took 74 s beside five other runs,
peaking2 fell to 0.07-2.9 dB, noise2 stayed at 57 nA (125 C) and idd2 at 1.84 mA. A new row, quiet2
(trim.ripple2_mv <= 1 mV at every corner), reads VOUT's peak to peak in range 2's settled windows
so that an oscillation fails a row and is not averaged away.
