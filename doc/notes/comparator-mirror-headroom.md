# comparator: pair squeezed into triode by the mirror's Vsg

**Seen.** First operating point at tt: V(mir) = 1.57 V, V(tail) = 1.03 V at VDDA 3.3 V; the pair
had 0.54 V of Vds, which would shrink to ~0.1 V at VDDA 3.0 V, ss, -40 C (pair in triode,
gain and matching lost).

**Cause.** sg13_hv PMOS is weak (~33 uA/V^2 per square at this bias); the mirror at W/L = 2 and
30 uA needed ~0.95 V of overdrive.

**Fix.** Mirror built from 16 units w=3u l=4u a side (W/L = 12): Vsg ~1.2 V, the pair keeps
> 0.4 V of Vds at VDDA 3.0 V. Long L kept so gm_p/gm_n stays ~0.2 (PMOS adds ~0.1 mV to sigma).
