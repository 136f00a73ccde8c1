# matrix layout: LVS refusals

Seen, first: `signoff run signoff/matrix.toml` failed lvs with "the schematic holds ideal
elements, which can't be drawn: CW_a, CW_b".
Cause: ip/matrix.spice still carried its estimated wire loads (5 fF on A and on B).
Fix: the two capacitors were removed from ip/matrix.spice once the block was drawn (the
extracted netlist carries the real wiring); no device size changed.

Seen, second: with the dummy strips tied to VSS through a ptap1 beside each one (so that no VSS
track ran through the channels), lvs failed: "the device at (100.385, 1.85) reaches the rest of
its net only through the well or substrate: join them with metal".
Cause: signoff counts a resistor fed only through the substrate as open.
Fix: each dummy is shorted head to head by its own metal (a Metal1 bracket beside an rhigh strip,
a Metal2 strap along an rsil dummy line) and left floating; netgen drops shorted dummies, and the
match is unique (70 devices a side without R_L, 72 with it, series pieces merged).
