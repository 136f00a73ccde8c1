# Alnorm review table

Each finding of the plan's design review (R1..R11), and each case of the second review of the
plan (S1, S2), with the test or run of this project that covers it, and what is not covered yet.
"Signoff" runs are `signoff run signoff/alnorm.toml` (every corner, schematic); "sim" runs are
`signoff sim signoff/alnorm.toml BENCH --corner C`. Parts not built yet are on signoff/pending.

| # | finding | test or run here | state |
|---|---|---|---|
| R1 | fixed Cf against PM at code 255 and BW at code 0 | `loop` at codes 0 and 255 at all five corners, comparator connected (unpowered in normal mode); `ac` at codes 0 and 255 at all five corners, slow_cold and slow_hot included | `ac` meets 10 MHz at every corner; `pm` unmet at code 255 (pending, with its value). A Cf sweep on the schematic and the D7-switched Cf option: not run yet |
| R2 | op-amp output ceiling hides clipped codes in the step figure | `range` checks the virtual ground (2 mV) and VOUT below VDDA - 0.25 V at every code and both currents, prints `clipped_codes` and no step figure when one clips, and prints `r_50_100_max_pct`, R(k) at 100 uA against 50 uA over codes 0..100; run at all five corners | clipped_codes = 0 at every corner (signoff run); r_50_100_max_pct 0.18 % at tt, 0.28 % at slow_cold (sim, schematic). The op-amp swing bench at ss 3.0 V: not run yet (pending) |
| R3 | start-up bench passes with the start-up device removed | `startup`: forced zero-current state by .ic with VDDA up, 1 us and 1 ms ramps, at all five corners; planted fault `no_startup` (tests/faults/no_startup.patch, start-up injector left out) must fail the `startup` row | fault caught at tt by sim (forced case 20 us = run length); in CI the fault runs at every corner. The start-up leg's leftover current is not printed yet (pending) |
| R4 | normal mode depends on clock and reset | logic: combinational `code = test_en ? sar : trim_in` (rtl/alnorm_ctrl.sv); tests/rtl/ctrl_tb.sv checks trim_in = 0xA5 with the clock static and rst_n low and high; planted fault `registered_trim` must fail that test; `trim` stops the clock and holds rst_n low before the chord, then runs the chord again with the clock running and rst_n high (row `trim_clock` of signoff/alnorm.toml, `trim.clock_shift_pct` within +-0.05 %) | met: code_normal = code; clock_shift_pct -6e-7 % at tt (sim, schematic) |
| R5 | comparator undecided at the last clock edges | cmp through a two-flop synchroniser; bridges with one threshold (VDDD/2); ctrl_tb runs a search with cmp toggling at every sampling edge and checks a known code next to the target; the `trim_vref` command bench (benches/trim_vref.py) runs the search again with VREF moved so that the last difference is 0, +0.05, -0.05, +0.5 and -0.5 mV (row `trim_vref` of signoff/alnorm.toml, at tt) | tt (sim, schematic): codes 157, 157, 156, 157, 156, every code line decided, zt_err_pct +0.02 to +0.25 % |
| R6 | tester's force path on the summing node | ITEST reaches IIN through R_iso (rhigh, about 5.1 kOhm) and a TG closed only in test mode; `trim` has the tester's 20 pF at ITEST and prints `decision_settle_mv`, the largest distance of VOUT at a decision from its settled value over the eight trials (row `trim_settle`, at most 1 mV); `loop` prints `pm_test_deg` with TEST = 1, the 100 uA sink and 20 pF, code 128 (row `pm_test`) | tt (sim, schematic): 0.002 mV; pm_test 66 deg |
| R7 | systematic offsets of comparator and op-amp | comparator: benches/blocks/comp_trip.sp, slow ramps both ways (`make block BENCH=comp_trip CORNER=C AT=vdd=3.0,3.6`); spread of `trim.zt_err_pct` over corners in the signoff run | comparator: -0.047 to +0.033 mV at all five corners at VDDA 3.0 and 3.6 V (schematic); trim error 0.01 to 0.12 % over corners. The op-amp's systematic offset at the corners: not run yet (pending) |
| R8 | CMP sense undefined | INP = VOUT, INN = VREF, ls_dn non-inverting, CMP = 1 keeps the bit; trim's code against range's `code_10k` at tt; benches/blocks/comp_sense.sp: INN +-5 mV with EN on and off | tt: trim code 157, range code_10k 157 (sim, schematic) |
| R9 | resistor split ratio | benches/blocks/resfit.sp (one-device fit: a, b, ratio 0.719 at 27 C); benches/blocks/matrix_temp.sp (matrix alone in temperature at the 10 kOhm code: p-p and vertex); `drift` at tt and at slow_cold and fast_hot | drift_tt met (1.06 % p-p, signoff run) |
| R10 | noise budget without en/R and flicker | `noise` at codes 0 and 255 at 125 C at every corner (in_rms_na) | met at every corner (at most 9.0 nA); the split into resistor, input pair and other parts and the op-amp alone at 10 kHz and 1 MHz: not printed yet (pending) |
| R11 | trim budget with the typical step and no mismatch at the carries | `trim_mc` (20 fixed-seed samples at tt); `range` at slow_cold | trim_mc met (-0.35 to +0.38 %); `step` unmet at the slow corners and fast_hot (pending, with its value); the step at the found code per sample is not printed yet (pending) |
| S1 | a bias that never starts can print settle_us = 0 | `startup` takes settled as IB1 and IB2 each within 5 % of its current at the conducting operating point of the corner, that current at least 5 uA, else the case prints the run's length; docs/notes/startup-settled-definition.md | fixed; the `no_startup` fault checks it |
| S2 | rows that must be met extracted are measured on the schematic top | the trim, drift and ac decks must include the extracted matrix and op-amp netlists inside the top once those are drawn | not built yet: no layout exists; listed in signoff/pending (`extracted_trim_drift_ac`) |
