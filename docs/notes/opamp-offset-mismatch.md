# opamp: sigma(Vos) 1.31 mV in 10 mismatch samples against 0.7 mV

Seen: opamp_ol.sp tt, 10 samples (signoff's fixed seeds, schematic): vos_mv from -2.09 to +2.22,
sigma 1.31 mV. Systematic offset is small (-0.09 to +0.08 mV over the five corners).
Expected from the card's Avt (PMOS 4.5, NMOS 7 mV um): pair 280 um2 a side, 0.38 mV; mirror
200 um2 a side times gm4/gm1 = 0.6, 0.42 mV; about 0.6 mV in all.
Cause: not yet found; the hand estimate misses by a factor of two. Next: run the samples with
mismatch on one device pair at a time (pair, mirror, driver/load) to see which one dominates.
Fix: not yet done. Larger pair and mirror areas cost summing-node capacitance (phase margin).
