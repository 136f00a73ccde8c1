# trim: 'timestep too small' inside the divider's chains

**Seen.** `signoff sim signoff/alnorm.toml trim --corner tt` with its 20 mismatch samples
(schematic), once range 2's divider (ip/divider.spice) was in the top: samples 1, 5 and 6 stopped
on 'timestep too small', sample 1 at 1.004 us (TEST rising, range 1; node v.xdut.vprb#branch),
sample 5 at 11.5 us (node xdut.xdiv.ra_m), sample 6 at 8.5 us (the internal node of the rhigh
XRA2H1). The nominal run and the other 17 samples ran.

**Cause.** In range 1 both chains hang from P with their far ends on open switches. Their inner
nodes, between one 145 Ohm rhigh and the next, held nothing but the resistors' own body
capacitance, a few fF, with mismatch moving each piece: nodes with RC of well under a
picosecond, stepped by the search's edges at P. The same trap as the code lines' (doc/notes/trim-
timestep-at-code-edges.md). Sample 1 also ran with R_a's or R_b's link to P removed, with the
kit's mismatch off on the divider's resistors, or with rhigh pieces of half the size, which all
point at the chains' inner nodes.

**Fix.** What the drawn divider will have: the metal strap between two units' heads, about 10 um
of metal, 2 fF to VSS on each inner node of both chains (ip/divider.spice, with the block's other
estimated wire loads, removed once drawn). Samples 1, 5 and 6 cut to the time they stopped at all
ran with it; so did `.option rshunt=1e12` in place of the caps, not taken, since it is a
simulator's aid and not the circuit. Then the trim bench with all 20 samples ran: trim_mc -0.11
to +0.23 %, zt2 -0.79 to +0.65 % (2026-12-24, schematic).
