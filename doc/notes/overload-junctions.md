# overload: junctions that forward-bias at ten times full scale

**Seen.** `signoff sim signoff/alnorm.toml overload --corner tt --samples 0` (2026-12-24, the tree
of commit ef1e491; matrix and op-amp extracted, the rest schematic). During 1 us of 1.5 mA (range 1) or 6 mA (range 2) the
op-amp's output cannot follow: VOUT stops at its upper limit, the feedback current falls short of
the photocurrent and the summing node S and the photodiode node IIN are pulled down, S to
1.92 V (range 1) and 2.15 V (range 2) below VCM, IIN to 1.97 V and 2.46 V below VCM, i.e. below
VSS. Every n+ diffusion on those nodes then forward-biases to the substrate. The bench prints how
far each watched node goes past its rail (fwd_NODE_rN_mv, positive: forward):

| node | what | range 1 | range 2 |
|---|---|---|---|
| ITEST, its | the test switch XMTN's n+, the test pad | 923 mV | 1299 mV |
| tg0 | the matrix's TG node of bit 0 (XMN0's n+) | 872 mV | 1056 mV |
| rb_t | the divider's TG_c node | 904 mV | 1135 mV |
| ra_t | the divider's TG_a node | 623 mV | off (-546 mV) |
| cs2 | range 2's capacitor switch | 831 mV | 83 mV |
| out1 | the VCM buffer's output gate, above VDDA (XMOFO's and XMP2's p+) | 524 mV | off (-520 mV) |

**Cause.** A photocurrent ten times the full scale is beyond what the feedback can return; the
difference discharges the photodiode node until the junctions on it clamp it. That is what a
photodiode front end does in overload; the clamp is the diffusion diodes to the substrate.

**What it costs.** Recovery: VOUT within 10 mV of its settled value 0.71 us (range 1) and 0.09 us
(range 2) after the light falls, within the 1 us of row overload_us. The datasheet names these
junctions: the substrate current they inject in an overload flows near the input, and a
neighbouring block's substrate contact must collect it.
