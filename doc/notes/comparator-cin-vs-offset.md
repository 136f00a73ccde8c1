# comparator: input capacitance 0.41 pF against the 0.3 pF budget (open)

**Seen.** comp_sense: cin_ff = 405 fF at tt (282 slow_cold, 383 slow_hot, 439 fast_cold,
455 fast_hot), the larger of the two search states INP = INN +- 5 mV. An earlier reading of
125-150 fF was an artefact: the .ac ran at INP = INN exactly, where the operating point of a
comparator is not defined; the bench now uses +-5 mV.

**Cause.** The two budgets fight on sg13_hv NMOS (Avt 7 mV*um, Cox ~3 fF/um^2):
sigma(Vos) <= 0.7 mV needs about WL >= 240 um^2 per pair half (0.64 mV from the pair alone),
and the INP half then gives Cgs*(1 - alpha) + Cgb + Cgd_ov*(1 + gm1/(2*gm_mir)), alpha ~0.45
the tail's bootstrap. At W = 160u, L = 1.5u, 40 uA: Cgs 0.38 pF -> ~0.2 pF, Cgb ~0.11 pF
(not bootstrapped: the body is the substrate), overlap 40 fF * ~2.5 = 0.1 pF. Even ideal
(deep weak inversion, no Miller) WL = 240 um^2 leaves ~0.3 pF. At +5 mV the INN half's drain
(out1) is high and saturated, so the tail follows INP less than at -5 mV: the larger figure.

**Chosen.** The offset budget (measured sigma 0.52 mV, 10 samples); cin over by 0.1 pF.
With EN = 0 (normal mode, the TIA's real operating state) the pair carries no current and its
gate sees mostly Cgb and the overlaps.

**Ways out, for the next cut.** (1) Cascode both pair drains (gate from a diode stack off the
tail bias): removes the Miller term (~0.1 pF). (2) Ask the op-amp owner whether 0.4 pF in test
mode only is acceptable (the trim search is DC). (3) Trade: WL = 150 um^2 gives ~0.3 pF and
sigma ~0.8 mV.
