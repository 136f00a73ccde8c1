# opamp layout: Metal2-4 pads under the minimum area

Seen: the first KLayout DRC run of layout/opamp.py (`signoff run signoff/opamp.toml --only drc`)
failed M2.d (4 places), M3.d and M4.d (1 each), "Min. Metal2 area = 0.144 um2": at the gate
straps taken up to Metal3 (IB at (2.5, 7.38), d1 at (30.65, 28.38), pgate and out1) and at the
via stack from Rz's head up to Cc's top plate (69.9, 23.94).
Cause: a lone Via1 under a lone Via2 has pads of 0.29 x 0.29 um (0.084 um2) on Metal2, with no
wire of that layer beside it; IHP's via_stack PCell with one row of two vias draws its Metal2 to
Metal4 pads at the vias' size plus enclosure only, also under 0.144 um2.
Fix: the script draws the Metal2 and Metal3 pads of a lone via 0.4 x 0.4 um (0.16 um2), and the
stack at Rz has 2 x 2 vias. DRC then passed (0 errors, 9 s); LVS and the GBW rows were unchanged.
