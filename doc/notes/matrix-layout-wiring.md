# matrix layout: wiring capacitance of the first cut

Seen: the first drawing that passed (ip/matrix.spice without R_L) extracted 1996 fF
(matrix.wiring_fF); after R_L (5 rhigh + 20 rsil pieces) arrived, 2544 fF.
Cause, read from build/extracted/matrix.spice:
- Every resistor body is its own floating node (Rfloat 1e15) with its poly-to-substrate
  capacitance: about 1350 fF of the total, on no network node. The kit's rhigh model already carries
  body and head capacitance (ca, cp, lhead = 0.86 um, postsim = 0), so the heads that the
  extraction adds on the network nodes are partly counted twice.
- The dummies were tied by a VSS track in every channel, full width, beside the signal tracks.
- R_L's 20 rsil lines each had two stubs and a track in the channel (19 tracks), and its rhigh
  pieces (0.585 um) left no room for stubs (the script stopped: "no room for a stub of rl_1").
- With R_L in the graph, the chain's direction (the end nearest A) was taken through R_L, and
  bit 7's R_N was drawn from xfix back to x67.
- Nets whose rhigh part ends on the far side of its row went up a riser at the right edge.
Fix: dummies shorted by their own metal (no VSS in the channels); rows and lines joined head to
head where neighbours continue a branch (serpentine; a Metal2 dogleg where rsil ends differ);
every other rhigh row of a band runs right to left; each free rsil line turned so that each end
faces the rest of its net; a net on both sides of one rhigh row goes through a free gap of that
row; one riser lane left of the rows (xfix); distances along the chain exclude R_L. The row and
line turns alone cut the Metal2 tracks from 3956 to 2428 um. Now 2038 fF in all: 1342 fF on
resistor bodies, 668 fF on network nodes (A 11.9 fF, xfix 30.0 fF), 28 fF between rails and gate
lines.
