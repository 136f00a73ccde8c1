Alnorm design review table
==========================

Each finding of the design reviews of the plan (R1 to R11), of its second reading (S1, S2), of the
first landing (V1 to V6), of the revised plan (W1 to W5), of the specification built (X1 to
X5) and of the plan for the modes (Y1 to Y5) has a row here: the failing case, its
severity, the fix or the reason for none, and the test or run of this project that covers it.
"CI" runs are ``signoff run`` on every configuration in signoff/ on a clean clone; "sim" runs are
``signoff sim signoff/alnorm.toml BENCH --corner C``. Each result names its run and says whether it
comes from the model, the schematic or the extracted layout. What is not met or not built yet
stands in signoff/pending.

Severity: *high* makes a row of the specification fail or pass without measuring it; *medium*
erodes a margin or a budget; *low* is a matter of method or of reading.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 25 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result
   * - R1
     - A fixed Cf cannot give both phase margin at code 255 and bandwidth at code 0 with a 50 MHz
       op-amp.
     - high
     - Op-amp GBW of 100 MHz at tt, a lead zero in the Miller branch, Cf of 0.90 pF chosen from a
       sweep of the closed loop at both code ends.
     - ``loop`` and ``ac`` at codes 0 and 255 at all five corners, comparator connected; the Cf
       sweep (``--at cf_w=20u,22u,24.4u,26u``).
     - Sweep (sim, schematic): Cf 0.6, 0.73, 0.9, 1.01 pF gave 17.7, 14.9, 11.9, 10.2 MHz at code 0
       slow_cold and 53.6, 60.8, 69.3, 74.7 deg at code 255 fast_hot. Cf stays 0.90 pF, no switched Cf. pm at least 62.2 deg (fast_hot, code 255), bw at least 14.9 MHz (slow_cold, code 0) (CI of commit 85ea292, matrix and op-amp extracted).
   * - R2
     - The op-amp's output ceiling clips codes near 0 at slow_cold, so their steps read 0 and the
       step row passes unmeasured.
     - high
     - Output to 2.75 V at 3.0 V sourcing 150 uA; the range bench guards the virtual ground at every
       code and prints no step figure when one clips.
     - ``range`` at five corners (``clipped_codes``, ``r_50_100_max_pct``); op-amp swing in
       benches/blocks/opamp_ol.sp.
     - clipped_codes 0 at every corner; r_50_100_max_pct at most 0.147 % (slow_hot) (CI of commit 85ea292, matrix and op-amp extracted). Op-amp output 2.98 V at VDDA 3.0 V sourcing 160 uA at slow_cold and slow_hot (block bench, schematic).
   * - R3
     - The start-up bench passes with the start-up device removed.
     - high
     - The forced zero-current state, 1 us and 1 ms ramps; the injector's leftover current printed.
     - ``startup`` at five corners (row ``startup_left`` too); planted fault ``no_startup``.
     - settle_us at most 0.150 us (slow_hot); left_pct at most 1.3e-4 % (fast_hot); the ``no_startup`` fault caught (CI of commit 85ea292, matrix and op-amp extracted).
   * - R4
     - Normal mode could depend on the tester's clock and reset.
     - high
     - ``code = test_en ? sar : trim_in``, combinational.
     - tests/rtl/ctrl_tb.sv (static clock, rst_n either level); ``trim`` row ``trim_clock``; planted
       fault ``registered_trim``.
     - code_normal = code; clock_shift_pct at most 1.6e-5 % in magnitude over five corners; the ``registered_trim`` fault caught (CI of commit 85ea292, matrix and op-amp extracted).
   * - R5
     - The comparator is undecided at the last clock edges; an unknown level enters the logic.
     - high
     - cmp through a two-flop synchroniser; bridges with one threshold.
     - ctrl_tb with cmp toggling at the sampling edge; the ``trim_vref`` bench (last difference 0,
       +-0.05 and +-0.5 mV) at tt.
     - zt_err_pct -0.089 to +0.133 % over the five searches at tt, codes 162 and 163 (CI of commit 85ea292, matrix and op-amp extracted).
   * - R6
     - The tester's force path on the summing node rings the loop in test mode.
     - high
     - ITEST through R_iso (about 5.1 kOhm) and a switch closed in test mode; benches model the
       tester with 20 pF.
     - ``loop`` in test mode at code 128 (row ``pm_test``); ``trim`` row ``trim_settle``.
     - pm_test 82.9 to 95.0 deg; decision_settle_mv at most 0.013 mV (slow_cold) (CI of commit 85ea292, matrix and op-amp extracted).
   * - R7
     - Systematic offsets of the comparator and the op-amp were not budgeted.
     - medium
     - The comparator's gain stage copies its first stage's balance; the op-amp's second stage
       matches its mirror diode.
     - benches/blocks/comp_trip.sp and opamp_ol.sp at five corners and VDDA 3.0 and 3.6 V; the
       spread of ``trim.zt_err_pct``.
     - Comparator -0.047 to +0.033 mV, op-amp -0.089 to +0.082 mV (block benches, schematic).
       Trim error +0.02 to +0.16 % over the five corners (CI of commit 85ea292, matrix and op-amp extracted).
   * - R8
     - The comparator's sense was undefined, and its off state could read as keep.
     - high
     - INP = VOUT, INN = VREF, ls_dn non-inverting, CMP = 1 keeps the bit, off reads 0.
     - ``trim``'s code against ``range``'s ``code_10k`` at tt; benches/blocks/comp_sense.sp.
     - tt: trim code 162, range code_10k 162 (CI of commit 85ea292, matrix and op-amp extracted).
   * - R9
     - The resistor split was stated three ways; the literal recipe fails drift.
     - high
     - R_rsil / R_rhigh = 0.719 at 27 C with heads, every composite.
     - benches/blocks/resfit.sp; benches/blocks/matrix_temp.sp; ``drift`` at five corners; the row ``model_drift`` and the planted fault ``matrix_split_swap`` (bit 6's series resistor split the wrong way, the matrix re-drawn and re-extracted), which must fail it.
     - Model: 0.91 % p-p at the 10 kOhm code, vertex 42.6 C (``make model``). drift_tt 1.07 % p-p; drift_corners 1.73 % slow_cold, 2.95 % fast_hot (CI of commit 85ea292, matrix and op-amp extracted). model_drift 1.07 % at tt; with the fault 5.37 % against 1.5 %, caught (``signoff run signoff/alnorm.toml --only faults``, 2026-12-24, and CI of commit 4c7c553: faults 3 of 3; model fitted from the extracted matrix).
   * - R10
     - The noise budget left out en/R and the op-amp's flicker noise.
     - medium
     - The full expression budgeted; the noise bench splits the total into its parts.
     - ``noise`` at codes 0 and 255, 125 C, five corners; op-amp alone in opamp_ol.sp.
     - At most 7.37 nA (fast_cold, 125 C, code 255) (CI of commit 85ea292, matrix and op-amp extracted); the split finds the input pair by its terminals on the extracted op-amp. Op-amp en at 1 MHz 6.46 nV/rtHz at slow_hot on the extracted op-amp (block bench) against the 6 nV/rtHz budget: signoff/pending ``opamp_en_hot``.
   * - R11
     - The trim budget used the typical step and left out mismatch at the carries.
     - high
     - Quantisation budgeted at the worst corner; each bit's pieces sized for its weight's
       mismatch.
     - ``trim_mc`` and ``step_mc`` (20 fixed-seed samples at tt); ``range`` at five corners.
     - step 0.294 to 0.312 % at five corners; step_mc 0.300 to 0.362 % in 20 samples; trim_mc -0.15 to +0.32 % (CI of commit 85ea292, matrix and op-amp extracted).
   * - S1
     - A bias that never starts can print settle_us = 0.
     - high
     - Settled means IB1 and IB2 within 5 % of the conducting operating point's current, itself
       at least 5 uA.
     - ``startup``; the ``no_startup`` fault.
     - Fixed; the fault is caught in every CI run.
   * - S2
     - Rows that must be met extracted were measured on the schematic top.
     - high
     - The matrix and the op-amp are drawn; their extracted netlists run inside the top in every
       bench.
     - ``signoff run signoff/alnorm.toml`` with the ``[[cell]]`` layout keys.
     - Every row of signoff/alnorm.toml runs on the extracted matrix and op-amp (CI of commit 85ea292, matrix and op-amp extracted).
   * - V1
     - The matrix had no fixed parallel resistor, which the specification's structure names.
     - high
     - R_L = 95 kOhm from A to the chain's end, sized in the model first; the header names the
       four parts.
     - doc/notes/matrix-parallel-resistor.md (model, 400 draws a design); ``range`` at five
       corners and 20 samples, ``trim``, ``drift``, ``ac``, ``loop``.
     - Model: largest step 0.294 % at tt and 0.313 % at slow_hot, no draw of 400 above 0.4 %.
       Schematic (sim, tt): 13.446 / 7.898 kOhm, step 0.294 %. Extracted: 13.45 / 7.90 kOhm at tt, step at most 0.312 % (slow_hot), step_mc at most 0.362 %, trim, drift, ac and loop met (CI of commit 85ea292, matrix and op-amp extracted).
   * - V2
     - Operating points reached only through ngspice's transient fallback; the AC runs could
       linearise about an unresolved latch.
     - high
     - Each linearising bench writes its operating point and the post script fails a run whose
       gates are not within 0.1 V of their rails for the code, or whose VOUT or summing node is
       out of place; ``.nodeset`` from the code puts every level shifter's latch on its side.
     - ``ac``, ``loop`` and ``noise`` at five corners (``state_gate_err_v``); tests in
       tests/test_measure.py.
     - Every gate within 0.5 uV of its rail in every ac, loop and noise run at five corners (CI of commit 85ea292, matrix and op-amp extracted); no run fell back to a transient operating point (sim runs at tt, slow_cold, fast_cold and fast_hot).
   * - V3
     - Source files opened with port and budget summaries and cited the plan, a review or an
       issue.
     - low
     - Title lines, short labels, reasons beside the devices; no file cites the plan, a review or
       an issue.
     - Reading of ip/, benches/ and signoff/.
     - Done for ip/alnorm_tia.spice, ip/opamp.spice and ip/matrix.spice; the benches, the
       sign-off configuration and the logic no longer cite findings. The other blocks' files keep
       short opening paragraphs.
   * - V4
     - The top holds three 0 V sources (VPRB, VIB1, VIB2).
     - low
     - Kept as probes, each a wire; an integrator's netlist shorts them.
     - The top's comments; the datasheet's application notes (doc/datasheet.md).
     - The datasheet tells the integrator to short VPRB, VIB1 and VIB2.
   * - V5
     - step_mc holds by the draw, and extraction renumbers devices so the fixed seeds draw afresh.
     - medium
     - Margin at the weakest carries kept while R_L was added (no draw of 400 above 0.4 %).
     - The model's 400 draws; ``step_mc`` on the extracted matrix.
     - step_mc at most 0.358 % (tt sample 18) on the extracted matrix alone (``matrix_mc``, CI of commit 6333d84).
   * - V6
     - The range bench's own time step leaves a tail that fails its settled test at ff_highres.
     - medium
     - The bench's accuracy mended, never the settled test (doc/notes/range-time-step.md).
     - ``range``, ``trim`` and ``matrix_codes`` at the three crossings (``make crossings``).
     - Mended: 8 ns maximum step (20 ns left 104.5 uV at ff_highres, 8 ns 10.6 uV), a fifth more time a run. Crossings (sim, schematic): range at ss_lowres, ff_highres and ff_hot_lowv, step 0.295, 0.307 and 0.310 %, no code clipped or unsettled; trim +0.08, +0.06 and +0.13 %, codes 45, 234 and 62; matrix_codes step 0.295, 0.307 and 0.310 %, and at ss_lowres the MSB carry is non-monotonic by 16.6 Ohm (DNL -1.96 LSB), listed as ``matrix_msb_dnl``.
   * - W1
     - The noise split found the input pair by its schematic names, which extraction renumbers.
     - high
     - The pair is found by its terminals (MOS gates on the op-amp's inputs) in the run's netlist.
     - tests/test_measure.py on renamed, split devices; ``noise`` on the extracted op-amp.
     - tests/test_measure.py (renamed, split devices: found; the schematic's names: the run fails); noise met at five corners on the extracted op-amp (CI of commit 85ea292, matrix and op-amp extracted).
   * - W2
     - Extracted netlists could push CI past 30 minutes.
     - medium
     - The project's own merged extracted netlist (layout/merge.py: Magic's fingers back into one
       device each, every capacitor kept), signed off by ``extracted = path``.
     - One range sample timed on both netlists; CI's time in the README.
     - A range run at tt, four runs sharing the machine: 5.0 min on the schematic, 13.4 min with Magic's op-amp, 5.3 min merged, 6.9 min with the merged op-amp and matrix. CI took 35 min 13 s (commit 85ea292); with step_mc on the matrix alone (``matrix_mc``, a DC sweep of every code) it took 20 min 32 s (commit 6333d84), 17 min 34 s with the model's fault added (commit 4c7c553) 16 min 17 s at commit bb58a18, and 20 min 25 s at commit 347e753 with range 2's benches, within the aim (doc/notes/ci-time.md).
   * - W3
     - R_L at 60 to 100 kOhm erodes step_mc and the rsil budget; budgets() miscounted rsil.
     - medium
     - Range margin spent (13.45 / 7.90 kOhm), R_L = 95 kOhm within 9000 squares; budgets()
       counts every piece.
     - The model's draws (doc/notes/matrix-parallel-resistor.md); tests/test_matrix_model.py.
     - Model: 8702 squares, no draw of 400 above 0.4 %.
   * - W4
     - The logic bench's pass rule fails a correct search when an offset moves the decision.
     - medium
     - The reference is the largest code whose model VOUT at 100 uA exceeds VREF plus the
       comparator's offset.
     - The logic bench around the model (benches/logic/logic_tb.sv, ``logic``).
     - failures 0 and reset_unknowns 0 (RTL and model in Icarus, ``logic``, CI of commit 6333d84).
   * - W5
     - layout/rules.py measures rules that the kit's DRC deck also checks.
     - low
     - Kept: the specification asks for both rules in a script of the project's own; it judges
       nothing that signoff reports.
     - tests/test_rules.py (known answers on small layouts); rules.py on each drawn GDS.
     - 34 tests pass; opamp.gds: LU.b 12.0 um, no wide-line violation; matrix.gds: 7.35 um, none (rows ``lu_b`` and ``wide_space`` of signoff/matrix.toml and signoff/opamp.toml, CI of commit 85ea292).
   * - X1
     - Zt depends on VDDA, and no row or datasheet figure says how much.
     - medium
     - A bench at the fused code (benches/zt_supply.py): the search at VDDA 3.3 V, then Zt at 3.0,
       3.3 and 3.6 V; row ``zt_supply`` (at most 0.3 %) at every corner; the datasheet counts it
       in the error budget.
     - ``zt_supply`` at five corners; tests/test_zt_supply.py.
     - CI of commit 347e753, matrix and op-amp extracted: 0.283 % at tt, 0.028 % fast_cold,
       0.069 % fast_hot; missed at slow_cold (0.566 %) and slow_hot (0.570 %): the matrix's
       switches' gate drive (doc/notes/zt-supply-gate-drive.md, three attempts), listed as
       ``alnorm:spec:zt_supply``; in the datasheet's error budget.
   * - X2
     - The photodiode capacitance for which the loop holds is not stated.
     - medium
     - The loop bench runs 0.5, 2 and 2.5 pF at both code ends in both ranges; row ``pm_cpd``
       (at least 55 deg); the datasheet states 0.5 to 2.5 pF.
     - ``loop`` at five corners.
     - CI of commit 347e753, matrix and op-amp extracted: least pm_cpd 56.1 deg at fast_hot,
       60.6 fast_cold, 64.9 tt, 68.1 slow_hot, 72.1 slow_cold; at 3 pF a sim at fast_hot gave
       53.5 deg, so the stated range stops at 2.5 pF.
   * - X3
     - Overload is not characterised.
     - medium
     - An overload bench (benches/overload.sp): ten times full scale for 1 us (1.5 mA, 6 mA),
       then 10 uA; row ``overload_us`` (at most 1 us); the summing node's excursion and every
       junction past its rail printed; the datasheet names them.
     - ``overload`` at five corners; tests/test_measure.py (overload parser).
     - CI of commit 347e753, matrix and op-amp extracted: 0.105 to 0.155 us at the five corners
       (tt: range 1 0.113 us, range 2 0.125 us); S 1.94 V (range 1) and 2.15 V (range 2) below
       VCM; the n+ of ITEST's switch, the matrix's bit-0 TG, the divider's TG nodes and range 2's
       capacitor switch forward-bias (doc/notes/overload-junctions.md). Range 1 first took up to
       1.08 us (fast_cold): the VCM pin fed the overload through the VCM buffer's park switch,
       now a 100 kOhm hold (doc/notes/overload-vcm-droop.md).
   * - X4
     - The curves' titles are cut off at both sides.
     - low
     - A short title; the run in small type under the axes, wrapped (doc/plots.py, ``frame``).
     - Reading of doc/img/*.png as generated from the run named in the datasheet.
     - Read in doc/img/*.png from the CI of commit 347e753: each title and its provenance lines
       within the figure, clear of the axes.
   * - X5
     - The matrix's layout script is a netlist-driven placer and router.
     - low
     - Kept: it is clean and re-draws the patched matrix for the model's fault. New blocks are to
       be drawn by short scripts of explicit coordinates.
     - Reading.
     - layout/matrix.py kept; the blocks still to draw stand in signoff/pending
       (``drawn_blocks``).
   * - Y1
     - Range 2's noise sum left out the op-amp's en, which the divider multiplies.
     - high
     - noise2's limit from the full sum, 60 nA; every term in the .noise split, the divider's
       resistors and the VCM buffer among them (in2_*_na).
     - ``noise`` at five corners, 125 C.
     - With the first VCM buffer 65.9 nA at fast_hot (sim; its en, 13 nV/rtHz, gave the largest
       term, 43 nA). With the buffer's sinks degenerated (doc/notes/vcmbuf-noise.md), CI of commit
       347e753: 56.2 nA at fast_hot and fast_cold, 49.0 nA at tt, 43.6 nA at the slow corners.
   * - Y2
     - Range 2's verify misjudges parts by the op-amp's offset.
     - high
     - Range 2 verified for gross faults only (+-15 mV, +-6 %); mismatch samples in the verify
       bench.
     - ``verify`` (benches/verify.sp: the search, then read mode with the fused code and with bit 7
       and bit 0 misread, each in both ranges at the window's two VREF levels) at five corners and
       20 samples at tt, rows ``verify_errors``, ``verify_mc`` and ``readback``; on the model, the
       logic bench's verify cases in both ranges.
     - CI of commit 4de36f4, matrix and op-amp extracted: 0 wrong decisions, 0 wrong verdicts and 0
       read-back errors at every corner and in every sample; the smallest distance of VOUT from a
       VREF level 11.8 mV at slow_cold (range 2, where the comparator decides at 1.25 V of common
       mode) and 5.9 mV across mismatch (tt sample 2, range 2 at -3.66 %). Range 2 at the fused
       code lies -3.66 to +2.72 % from 2.5 kOhm over the 20 samples: its untrimmed offsets reach
       about 1.8 % sigma, not the plan's 1 % (doc/notes/verify-range2-margin.md), so the +-6 % window
       holds with about one sigma to spare. Bit 7 misread moves Zt by +27.5 % (tt) and -22 % (fast
       corners): both levels agree, a fail; bit 0 misread stays inside the window, and read-back
       finds it.
   * - Y3
     - Zt2's and drift2's budgets did not close.
     - high
     - TG_c is TG_a's device at a third of its width, in series with R_b at S, so the switches
       scale with the ratio (ip/divider.spice).
     - ``zt2_tt``, ``zt2_corners``, ``zt2_mc``, ``drift2_tt``, ``drift2_corners``.
     - CI of commit 347e753, matrix and op-amp extracted: zt2 -0.072 % at tt, -0.717 % to
       +0.115 % at the corners, -0.353 to +0.320 % over 20 samples; drift2 1.09 % at tt, 1.66 and
       2.95 % at slow_cold and fast_hot.
   * - Y4
     - VCM returns three quarters of the photocurrent in range 2.
     - high
     - R_a returns to an on-chip VCM buffer (ip/vcmbuf.spice) powered in range 2; the op-amp's +
       input stays on the VCM pin. The benches keep their 100 Ohm VCM source.
     - ``zt2_tt`` with the bench's VCM source; ``idd2``; the planted fault ``vcmb_to_vcm`` (R_a to
       the VCM pin) must fail ``zt2_tt``.
     - CI of commit 347e753: zt2 -0.072 % at tt, idd2 1.85 mA; the planted fault fails zt2_tt
       (faults 4 of 4); in a sim at tt with the fault, zt2 -2.40 %.
   * - Y5
     - Power-down leaves the summing node free under light.
     - high
     - A switch of at most 0.5 kOhm from S to VCM in power-down; wake-up from dark and from
       full-scale light in each range.
     - ``wake`` (benches/wake.sp: power-down from the operating point and from the running state,
       then the wake-up, dark and at full scale in each range) at five corners: rows ``idd_pd``,
       ``wake_us``, ``pd_switch``, ``ivcm_pd``, ``pd_s_min``, ``pd_iin_min``; the planted fault
       ``pd_startup_ungated`` (the start-up left ungated) must fail ``idd_pd``.
     - CI of commit 4de36f4, matrix and op-amp extracted: S's switch 63 to 180 Ohm (slow_hot) under
       150 and 600 uA; S at least 0.78 V and IIN at least 0.43 V in power-down; wake-up 0.72 to
       0.98 us; supply current at most 0.129 uA (fast_hot), the VCM pin's at most 0.072 uA
       (fast_cold); the planted fault fails idd_pd (faults 6 of 6). While waking from range 2 at full scale
       IIN dips to -0.54 V (slow_cold) for 0.48 us at most as the divider takes over. Mended on the
       way: the op-amp's own power-down switches (its output sink had drawn 27-35 uA from the VCM
       pin: doc/notes/pd-opamp-output-stage.md) and S's switch gate tied to S while running (an
       overload had turned it on: doc/notes/pd-switch-overload.md).
