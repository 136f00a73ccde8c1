# Operating points at slow_cold: ngspice's transient fallback

**Seen.** CI on a clean clone of commit 15ad109 (2026-12-25; PD in the top and the bias, the op-amp
without its own switches) noted that the operating points of the ac, loop, overload and wake benches
at slow_cold converged only by ngspice's transient fallback, and the startup bench's forced case at
fast_cold failed its operating point ('timestep too small', trouble with node vdda_dec), so the
planted fault no_startup could not be judged. With the op-amp's power-down switches (commit 3230591)
and S's switch gate tied to S (80ee5a5), `signoff sim signoff/alnorm.toml ac --corner slow_cold`
failed outright: range 1's second operating point went to NaN on every node after gmin and source
stepping and the transient fallback.

**Mended.** benches/lib/normal_mode.spice sets the new nodes as it sets the code's level shifters:
the PD level shifter's outputs and inner nodes, RANGE's level shifter outputs (RGL, RGLB) ahead of the
range gate, and the gate of S's switch at S. The same ac run then gave every figure (bw 14.70 MHz,
bw2 14.97 MHz); loop, noise and overload at slow_cold held (pm 76.05 deg, noise 6.72 nA, overload_us
0.153 us), and the startup bench passed at all five corners (`signoff sim ... startup`, 2026-12-25).

**Left.** The loop bench at slow_cold still reaches 18 of its operating points by the transient
fallback (0 at commit bdc8036, before power-down). Deleting the bias's power-down switches or the
op-amp's in a copy of the run left 11 and 7 fallbacks in the part of the run that had finished, so
neither alone is the cause; a nodeset on the range gate's inner node changed nothing. Each bench that
linearises checks its operating point (every gate at its rail, S and VOUT at VCM), so a wrong state
fails its run, and every row holds; the fallback stays a note in the sign-off's output. CI of commit 4de36f4 counted 1 such operating point in ac, 18 in loop and 1 in overload at
slow_cold, 1 in startup at slow_cold and at fast_cold, and 1 in wake at fast_cold
(signoff/pending op_fallback_slow_cold); doc/notes/pd-bias-pgate-switch.md names the part the
solver pays for at slow_cold, and why it stays.
