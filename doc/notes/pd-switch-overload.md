# power-down: S's switch turned on in an overload

**Seen.** CI on a clean clone of commit 15ad109 (2026-12-25, matrix and op-amp extracted, the other
blocks schematic): overload_us 0.70 to 2.15 us (at most 1 us; fast_cold, tt and slow_cold over),
where the run of commit 347e753 gave 0.10 to 0.16 us at every corner. The overload bench's S fell
to about 1.8 to 2.1 V below VCM, as before.

**Cause.** The power-down switch XMPS (nmos 20u/0.45u, S to VCM) had its gate on PDH, at VSS while
running. Ten times full scale pulls S about 0.8 to 1.1 V below VSS: the switch's S side becomes its
source, Vgs reaches 0.8 to 1.1 V, and the switch conducts the overload's current from the VCM pin.
The bench's VCM source (100 Ohm, 10 nF, as the datasheet asks) then droops and recovers with its
own 1 us time constant, and VOUT with it: the mechanism of the VCM buffer's former park switch
(doc/notes/overload-vcm-droop.md).

**Fix.** The switch's gate is tied to S while running (XMPT, nmos 1u with its gate on PDHB at VDDA),
so its Vgs stays 0 whatever S does; in power-down XMPT opens and XMPG (pmos 1u) lifts the gate to
VDDA. `signoff sim signoff/alnorm.toml overload --corner fast_cold` on the mended tree: overload_us
0.105 us in range 1 and 0.108 us in range 2 (was 1.67 and 2.15 us).
