# comparator: 420 ns decision after a +1 V overdrive (first cut)

**Seen.** comp_decide at tt: INP 3.0 V -> INN - 1 mV took 419 ns through ls_dn (budget 250 ns at
slow_cold); the other sign took 37 ns.

**Cause.** With INP 1 V above INN the INN transistor is off and out1 sits at VDDA. After the step
out1 falls fast only until the mirror output PMOS leaves triode (VDDA - Vdsat); from there to the
balance point V(mir) = VDDA - Vsg, i.e. about one PMOS threshold, it is slewed by the 1 mV
imbalance alone, gm1 * 1 mV ~ 0.35 uA, into out1. Out1 carried the gain-stage PMOS sized as half
the mirror diode (w=8u l=8u, Cgg 216 fF), and the mirror PMOS at W/L = 2 needed Vsg = 1.73 V
(Vdsat 0.67 V), so the slow stretch was ~1.1 V on ~250 fF.

**Fix.** Gain-stage PMOS cut to one unit of the mirror (w=3u l=4u, 1/16 of the diode, same L,
so it still copies the diode exactly; its own mismatch is divided by A1); mirror PMOS W/L raised
to 12 (Vsg ~1.2 V); tail raised to 80 uA with the pair near weak inversion (gm ~0.7 mS).
Now 115-160 ns for the slow sign at all five corners (worst slow_hot), ~20 ns for the fast one.
