# Alnorm review table

Each finding of the plan's design review (R1..R11), and each case of the second review of the
plan (S1, S2), with the test or run of this project that covers it, and what is not covered yet.
"Signoff" runs are `signoff run signoff/alnorm.toml` (every corner, schematic); "sim" runs are
`signoff sim signoff/alnorm.toml BENCH --corner C`. Parts not built yet are on signoff/pending.

| # | finding | test or run here | state |
|---|---|---|---|
| R1 | fixed Cf against PM at code 255 and BW at code 0 | `loop` at codes 0 and 255 at all five corners, comparator connected (unpowered in normal mode); `ac` at codes 0 and 255 at all five corners, slow_cold and slow_hot included; a Cf sweep on the schematic: `make sim BENCH=loop CORNER=C` with `signoff sim ... --at cf_w=20u,22u,24.4u,26u` (cf_w, the side of the square cmim Cf, a parameter of the top) | with the second op-amp and the attempt-2 matrix (sim, schematic), Cf 0.6 / 0.73 / 0.9 / 1.01 pF: slow_cold code-0 bw 17.7 / 14.9 / 11.9 / 10.2 MHz; fast_hot code-255 pm 53.6 / 60.8 / 69.3 / 74.7 deg. Cf stays 0.9 pF; the D7-switched Cf is not needed. With the final matrix and Cf 0.9 pF: pm at least 64.2 deg (fast_hot, code 255), bw at least 13.4 MHz (slow_cold, code 0) (CI run of commit 3607654, schematic) |
| R2 | op-amp output ceiling hides clipped codes in the step figure | `range` checks that the summing node moves less than 2 mV from dark to 100 uA (and sits within 20 mV of VCM) and VOUT stays below VDDA - 0.25 V at every code, prints `clipped_codes` and no step figure when one clips, and prints `r_50_100_max_pct`, R(k) at 100 uA against 50 uA over codes 0..100; run at all five corners; op-amp swing in benches/blocks/opamp_ol.sp (a second op-amp sourcing about 160 uA) | clipped_codes = 0 at every corner (CI run of commit 3607654, schematic); r_50_100_max_pct 0.18 % at tt, 0.28 % at slow_cold with the attempt-1 matrix (sim); op-amp output 2.98 V at VDDA 3.0 V sourcing 160 uA at slow_cold and slow_hot (`make block BENCH=opamp_ol`, with AT=vdd=3.0,3.6; schematic) |
| R3 | start-up bench passes with the start-up device removed | `startup`: forced zero-current state by .ic with VDDA up, 1 us and 1 ms ramps, at all five corners, settled as IB1 and IB2 within 5 % of their conducting currents (S1); planted fault `no_startup` (tests/faults/no_startup.patch, start-up injector left out) must fail the `startup` row; `startup` prints `left_pct`, the injector's leftover current over IB1 with the bias running, from a replica of the injector in the bench at its own terminal voltages (row `startup_left`, at most 1 %) | fault caught (forced case 20 us, the run's length, at tt; CI run of commit 3607654); settle_us at most 0.151 us; left_pct at most 1.3e-4 % (fast_hot) (same run, schematic) |
| R4 | normal mode depends on clock and reset | logic: combinational `code = test_en ? sar : trim_in` (rtl/alnorm_ctrl.sv); tests/rtl/ctrl_tb.sv checks trim_in = 0xA5 with the clock static and rst_n low and high; planted fault `registered_trim` must fail that test; `trim` stops the clock and holds rst_n low before the chord, then runs the chord again with the clock running and rst_n high (row `trim_clock` of signoff/alnorm.toml, `trim.clock_shift_pct` within +-0.05 %) | met: code_normal = code; clock_shift_pct at most 1.5e-5 % in magnitude over five corners (CI run of commit 3607654, schematic) |
| R5 | comparator undecided at the last clock edges | cmp through a two-flop synchroniser; bridges with one threshold (VDDD/2); ctrl_tb runs a search with cmp toggling at every sampling edge and checks a known code next to the target; the `trim_vref` command bench (benches/trim_vref.py) runs the search again with VREF moved so that the last difference is 0, +0.05, -0.05, +0.5 and -0.5 mV (row `trim_vref` of signoff/alnorm.toml, at tt) | tt: every code line decided, zt_err_pct +0.15 to +0.38 % (CI run of commit 3607654, schematic); the codes 157, 157, 156, 157, 156 are from a sim run with the attempt-1 matrix |
| R6 | tester's force path on the summing node | ITEST reaches IIN through R_iso (rhigh, about 5.1 kOhm) and a TG closed only in test mode; `trim` has the tester's 20 pF at ITEST and prints `decision_settle_mv`, the largest distance of VOUT at a decision from its settled value over the eight trials (row `trim_settle`, at most 1 mV); `loop` prints `pm_test_deg` with TEST = 1, the 100 uA sink and 20 pF, code 128 (row `pm_test`) | decision_settle_mv at most 0.014 mV (slow_cold); pm_test 83.7 to 94.1 deg (CI run of commit 3607654, schematic) |
| R7 | systematic offsets of comparator and op-amp | comparator: benches/blocks/comp_trip.sp, slow ramps both ways; op-amp: benches/blocks/opamp_ol.sp; both at five corners and VDDA 3.0 and 3.6 V (`make block BENCH=... CORNER=C AT=vdd=3.0,3.6`); spread of `trim.zt_err_pct` over corners in the signoff run | comparator -0.047 to +0.033 mV, op-amp -0.089 to +0.082 mV (schematic); trim error +0.03 to +0.23 % over the five corners (CI run of commit 3607654, schematic) |
| R8 | CMP sense undefined | INP = VOUT, INN = VREF, ls_dn non-inverting, CMP = 1 keeps the bit; trim's code against range's `code_10k` at tt; benches/blocks/comp_sense.sp: INN +-5 mV with EN on and off | tt: trim code 157, range code_10k 157 (CI run of commit 3607654, schematic) |
| R9 | resistor split ratio | benches/blocks/resfit.sp (one-device fit: a, b, ratio 0.719 at 27 C); benches/blocks/matrix_temp.sp (matrix alone in temperature at the 10 kOhm code: p-p and vertex); `drift` at tt and at slow_cold and fast_hot | drift_tt met, 1.12 % p-p at tt; drift_corners 1.72 % slow_cold, 2.97 % fast_hot (CI run of commit 3607654, schematic) |
| R10 | noise budget without en/R and flicker | `noise` at codes 0 and 255 at 125 C at every corner prints in_rms_na and its parts, which add in power: in_matrix_na, in_pair_na, in_opamp_rest_na, in_bias_na, in_other_na (benches/measure.py noise); op-amp alone: en at 10 kHz and 1 MHz and its flicker corner in benches/blocks/opamp_ol.sp | met at every corner (at most 7.61 nA at fast_hot and fast_cold, code 255; CI run of commit 3607654, schematic); op-amp en at 1 MHz 6.3 nV/rtHz fast_hot and 6.9 slow_hot against the 6 nV/rtHz budget (pending `opamp_en_hot`) |
| R11 | trim budget with the typical step and no mismatch at the carries | `trim_mc` (20 fixed-seed samples at tt); `range` at every corner; row `step_mc` of signoff/alnorm.toml: the largest step over every code (so also at the found code) in 20 fixed-seed mismatch samples at tt; the matrix's bit weights sized for mismatch (doc/notes/matrix-mismatch-attempt3.md, -attempt4.md) | step met at five corners (0.297 to 0.326 %); step_mc met, 0.302 to 0.353 % in 20 samples; trim_mc met (-0.07 to +0.26 %) (CI run of commit 3607654, schematic) |
| S1 | a bias that never starts can print settle_us = 0 | `startup` takes settled as IB1 and IB2 each within 5 % of its current at the conducting operating point of the corner, that current at least 5 uA, else the case prints the run's length; doc/notes/startup-settled-definition.md | fixed; the `no_startup` fault checks it |
| S2 | rows that must be met extracted are measured on the schematic top | the trim, drift and ac decks must include the extracted matrix and op-amp netlists inside the top once those are drawn | not built yet: no layout exists; listed in signoff/pending (`extracted_trim_drift_ac`) |
