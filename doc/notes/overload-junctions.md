# overload: junctions that forward-bias at ten times full scale

**Seen.** The overload bench at tt in the CI run of commit 347e753 (2026-12-25; matrix and op-amp
extracted, the rest schematic). During 1 us of 1.5 mA (range 1) or 6 mA (range 2) the
op-amp's output cannot follow: VOUT stops at its upper limit, the feedback current falls short of
the photocurrent and the summing node S and the photodiode node IIN are pulled down, S to
1.94 V (range 1) and 2.15 V (range 2) below VCM, IIN to 1.99 V and 2.45 V below VCM, i.e. below
VSS. Every n+ diffusion on those nodes then forward-biases to the substrate. The bench prints how
far each watched node goes past its rail (fwd_NODE_rN_mv, positive: forward):

| node | what | range 1 | range 2 |
|---|---|---|---|
| ITEST, its | the test switch XMTN's n+, the test pad | 943 mV | 1302 mV |
| tg0 | the matrix's TG node of bit 0 (XMN0's n+) | 887 mV | 1054 mV |
| rb_t | the divider's TG_c node | 921 mV | 1133 mV |
| ra_t | the divider's TG_a node | 807 mV | off (-592 mV) |
| cs2 | range 2's capacitor switch | 831 mV | 82 mV |
| out1 | the VCM buffer's output gate, above VDDA (XMOFO's and XMP2's p+) | 323 mV | off (-533 mV) |

**Cause.** A photocurrent ten times the full scale is beyond what the feedback can return; the
difference discharges the photodiode node until the junctions on it clamp it. That is what a
photodiode front end does in overload; the clamp is the diffusion diodes to the substrate.

**What it costs.** Recovery: VOUT within 10 mV of its settled value 0.11 us (range 1) and 0.12 us
(range 2) after the light falls, within the 1 us of row overload_us. The datasheet names these
junctions: the substrate current they inject in an overload flows near the input, and a
neighbouring block's substrate contact must collect it.
