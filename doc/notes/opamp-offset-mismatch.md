# opamp: sigma(Vos) 1.31 mV in 10 mismatch samples against 0.7 mV

Seen: opamp_ol.sp tt, 10 samples (signoff's fixed seeds, schematic): vos_mv from -2.09 to +2.22,
sigma 1.31 mV. Systematic offset is small (-0.09 to +0.08 mV over the five corners).
Expected from the card's Avt (PMOS 4.5, NMOS 7 mV um): pair 280 um2 a side, 0.38 mV; mirror
200 um2 a side times gm4/gm1 = 0.6, 0.42 mV; about 0.6 mV in all.
Cause: the input pair and the mirror were each one instance with m = 40 and m = 10 of a 10 um
unit. Copies made with m share one mismatch draw, and the draw is that of the unit (7 um2 and
20 um2), not of the whole device: the simulated mismatch was that of a device 40 and 10 times
smaller.
Fix: each half is one instance with fingers (w = 400u ng = 40; w = 100u ng = 10), whose draw
is that of its whole area: sigma(Vos) 0.73 mV in the same 10 samples (range -1.35 to +0.74 mV),
GBW and A0 unchanged within the samples' spread (`make block BENCH=opamp_ol`, then
`signoff sim build/blocks/opamp_ol.toml opamp_ol --corner tt --samples 10`, schematic). Still
0.03 mV over the 0.7 mV budget, within what 10 samples can tell.
