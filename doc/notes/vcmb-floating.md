# vcmbuf: VCMB left floating in range 1

**Seen.** With the first VCM buffer (ip/vcmbuf.spice) switched off in range 1 by opening its IB
line and parking its gates, mismatch samples of the trim bench stopped in range 1, before RANGE
ever rose, on nodes of the buffer's output (schematic, tt, 2026-12-24).

**Cause.** In range 1 TG_a is open, so R_a's far end does not load VCMB, and the buffer's output
devices are both off: XM8's gate at VDDA, XMNO's gate at VSS. VCMB then hangs on two off drains, a
Miller capacitor and the open TG_a: a node with leakage currents only, whose voltage ngspice has to
find from picoamps, and which the next range 2 would start from wherever it drifted.

**Fix.** A park switch XMPK (NMOS 1u/0.45u, gate on ENB) holds OUT at IN (VCM) whenever the buffer
is off. It carries no current in range 1, since R_a's far end is open, and is open in range 2, so
it does not load the buffer there. The range 2 rows at tt (trim, ac, loop, noise) ran with it; so
did the trim bench's 20 mismatch samples (zt2 -0.79 to +0.65 %, 2026-12-24, schematic).

**Seen again.** With the buffer re-sized (doc/notes/vcmbuf-oscillation.md), the zt_supply bench's
search at fast_hot with VDDA 3.3 V stopped at 20.5 us on 'timestep too small', trouble with node
VCM (schematic, 2026-12-24); the trim bench at fast_hot (VDDA 3.6 V) and the first buffer ran.

**Cause.** Parking OUT was not enough: while off, the first stage's tail and folding nodes (tail,
f1, f2) were held by nothing but leakage, and the input pair's gate capacitance tied them to VCM.

**Fix.** Three minimum NMOS switches on ENB park tail, f1 and f2 at VSS while the buffer is off; the
pair is then off with its gates at 1.0 V above its source. The same search, cut from the failed
run, ran to its end with them.

Later (doc/notes/overload-vcm-droop.md): the switch fed a range 1 overload from the VCM pin; it is
now a plain 100 kOhm rhigh from IN to OUT, which holds VCMB as the switch did.
