# linear2: range 2 bends by 1.03 % at slow_cold

**Seen.** `signoff sim signoff/alnorm.toml trim --corner slow_cold --samples 0` (matrix and
op-amp extracted, the rest schematic, 2026-12-24, the tree of commit ef1e491): code 243,
linear2_pct 1.0315 against the row's 1 % (VOUT at 600 uA from the line of the 100 uA chord).
Every other trim figure there is met (zt_err 0.026 %, zt2 -0.715 %, range_switch 0.51 us).

**Cause.** Not the divider: probes on the run's deck give I_S / I = 0.24986 at 100 uA and 0.24990
at 600 uA, so the current into the matrix is 25 uA at the chord and 150 uA at full scale, as
planned. The divider's TGs drop 16.6 mV at 600 uA (R_TGa 37 Ohm, R_TGc 110 Ohm, the ratio 3 the
split needs). The bend is the matrix's own R(I) at code 243 with VDDA 3.0 V at ss: 9934 Ohm at
25 uA, 9942 at 37 uA, 9972 at 75 uA, 10003 at 100 uA, 10035 at 150 uA. As VOUT swings, the
matrix's TG nodes move with it and the switches' on-resistance follows their gate overdrive
(doc/notes/zt-supply-gate-drive.md has the same switches against VDDA). Range 1 sees the same
curve up to its 150 uA, but no row takes its line from a chord at a sixth of full scale.

## Attempt 1: R_a with the same current density as R_b

R_a built of 6 units as 3 parallel copies each, so that each rhigh and rsil piece of R_a carries
the current and field of R_b's, in a copy of ip/divider.spice: the same figures (linear2 1.03 %,
the split unchanged to 1e-4). Reverted; the divider's resistors are not the cause.

## Attempts 2 and 3: the matrix's switches resized (schematic matrix)

Run with the attempts of doc/notes/zt-supply-gate-drive.md (trim at slow_cold, a copy with the
matrix from its schematic, 2026-12-24): linear2 1.031 % with the product's switches; every nmos
x2 (attempt 2): 1.011 %, the MSB carry non-monotonic at both slow corners; the pmos of bits 6
and 7 x3 with R_P7 and R_P6 re-tuned (attempt 3): 0.239 %, but the largest code step 0.49 % at
slow_hot against the locked step row's 0.4 %. As VOUT rises the nodes of bits 6 and 7 rise and
their nmos turns off; their pmos carries the current and sets the bend.

**Where it stands.** Missed at slow_cold, best 1.03 % in the product, on signoff/pending as
`alnorm:spec:linear2`; the fix is the matrix redesign the zt_supply note describes.
