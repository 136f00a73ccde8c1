# matrix layout: KLayout DRC on the first drawings

Seen: the first `signoff run signoff/matrix.toml --only drc` on layout/matrix.py failed 12 rules;
later floor plans met four more.
- Offgrid on GatPoly, Cont, Metal1, nSD, pSD, SalBlock, EXTBlock, PolyRes (about 200 each): the
  netlist's widths (7.224, 11.686, 28.069 um) are not on the 5 nm grid and IHP's rhigh PCell
  draws them as given, so every piece placed after one was off grid too.
  Fix: widths and lengths snapped to 5 nm before the PCell is made (7.224 -> 7.225 um, 0.014 %;
  LVS compares within 1 %), and piece positions snapped.
- Sal.b (66): SalBlock space 0.42 um. The rhigh PCell's SalBlock reaches 0.2 um past the body, so
  bodies 0.8 um apart leave 0.4 um. Fix: rhigh bodies 1.0 um apart.
- NW.e1 (2): an ntap1 inside ThickGateOx needs 0.62 um of NWell round it; the top and bottom taps
  had 0.5 um. Fix: the well runs the full height, taps start 1 um in.
- M2.d (1): a channel track with a single stub was only its via pad (0.087 um2 < 0.144 um2).
  Fix: every track at least 0.6 um long.
- EXTB.c (40): EXTBlock to pSD 0.31 um, met when the dummies were tied to ptap1 cells beside the
  rsil heads (0.24 um). Those taps were later dropped (matrix-layout-lvs.md); rsil lines are now
  1.0 um apart.
- V1.a (1, with the netlist without R_L): two vias of one net 0.3 um apart merged into one
  non-square cut. Fix: a stub whose track already has a via of the same net within 0.6 um joins
  it on Metal1 instead of a second via.
After these: 0 errors in 8-10 s, on ip/matrix.spice and on three test netlists (no R_L; R_L of
12 + 15 pieces of unequal lengths; R_L of 20 + 30 pieces and R_N6 in 14 pieces).
