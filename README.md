# Alnorm: trimmable photodiode transimpedance amplifier on IHP SG13G2

Alnorm is an analog IP for automotive and industrial optical receivers (light curtains,
encoders): a photodiode transimpedance amplifier trimmed on chip to within 1.5 % of 10 kOhm, its
drift from -40 to 125 C held to 1.5 % peak to peak at the typical process, on IHP SG13G2 with
sg13_hv MOS at VDDA 3.0 to 3.6 V and a 1.2 V logic supply. Its feedback is an 8-bit switched
matrix of temperature-compensated resistors (rhigh in series with rsil, split in the inverse ratio
of their temperature coefficients); in test mode the tester sinks 100 uA and drives a reference
1.0 V above VCM, and the logic's binary search on a comparator finds the code to fuse. The matrix follows the mixed series-parallel
equations of "Design and investigation of resistor matrix for active analog RC filters"
(translated title), sections 1 and 2, with coefficients fitted from the kit's models. A second
range (RANGE = 1) divides the photocurrent by four ahead of the summing node: 2.5 kOhm at the same
fused code, linear to 600 uA. In test mode the tester reads the fused code back and verifies the
part on the same comparator (read mode, READ with TEST); PD powers the whole IP down to under 1 uA.

```
                        Cf (cmim, 0.9 pF)
                   +-------||--------+
                   |     matrix      |                 VOUT -> next stage (1 pF)
 IIN ------+-------+--[R_L || 8 bits]-+--R_FIX---------+------------------+
 photodiode|       |  rsil+rhigh, TGs  |                |                  |
 2 pF      |       +-------------------+   +-------+    |  INP +-----------+   +-------+
           +-------------------------------|- opamp|----+------|comparator |---| ls_dn |--> CMP
 ITEST --[R_iso 5.1k]--[TG, test only]--IIN|+      |     VREF--| INN  EN   |   +-------+
 (tester: 100 uA sink)            VCM -----+-------+           +-----^-----+
                 G7/G7B..G0/G0B (VDDA) <-- 8 x ls_up <-- D7..D0 (VDDD)  |
                                        TEST --> ls_up ------------------+--> TG of ITEST
                                       RANGE --> ls_up --> and not PD --> RG/RGB: divider's TGs, buffer's enable
                                          PD --> ls_up --> bias off, S and VOUT to VCM, range 2 off
 logic alnorm_ctrl (SystemVerilog, VDDD): D = TEST and not READ ? search register : TRIM_IN (combinational)
 bias: beta multiplier with start-up, 10 uA to the op-amp (IB1), the comparator (IB2), the buffer (IB3)

 range 2 (RANGE = 1): IIN --[R_a 1 kOhm]--[TG_a]-- VCMB (vcmbuf, unity gain from VCM, on in range 2)
                      IIN --[R_b 3 kOhm]--[TG_c]-- S: a quarter of the photocurrent, 2.5 kOhm, to 600 uA
 range 1: IIN --[TG_b]-- S (ip/divider.spice holds R_a, R_b and the three TGs)
```

## First two commands

```
make trim    # the whole TIA on transistors trims itself at typical, prints code and zt_err_pct
make test    # what CI calls: Python tests of the model and the measurements, the logic in Icarus and Yosys
```

They need what this machine has: ngspice 45 (with d_cosim and OSDI), Icarus Verilog, Yosys
(with read_slang), OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME` (the logic's flow), KLayout's Python module with IHP's PCells (`$PYTHON_EXE`, for the layouts),
Magic and Netgen (through the sign-off command's extraction), Python 3 with pip (`make test`
installs pytest and numpy from requirements.txt), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`,
and the sign-off command `signoff`, which runs every bench at its corners and judges every figure
against the specification's limits (signoff/alnorm.limits.toml). `make trim` first draws the
matrix and the op-amp (`make layout`) and extracts them (`make extracted`), since every bench of
the TIA simulates their extracted netlists. Only a run whose last line is
`SIGNOFF PASS` is signed off; `signoff sim`, `SIGNOFF OPEN`, `PARTIAL` and `FAIL` are not.

One `trim` run (the search in test mode, then the chord in normal mode, then range 2 at the same
code: 66 us of transient with the logic in d_cosim) takes about 59 s at tt on one core, with the
matrix and the op-amp extracted. The whole CI (`.ci/run`: the tests, the layouts and their
extraction, then `signoff run` on every configuration in signoff/) took 40 min 0 s on this
machine's 8 cores (the run named under the results), over the 30 minutes it aims at: the verify
and wake benches and their planted faults are new, and the runs at slow_cold now take two to four
times the other corners (doc/notes/ci-time.md, signoff/pending `op_fallback_slow_cold`).

## Results

The matrix and the op-amp are drawn (layout/) and every bench of the TIA simulates their extracted
netlists inside the top: Magic's wiring capacitance, with the MOS fingers merged back into one
device each (layout/merge.py). The bias, the comparator, the level shifters and the top's own wiring
are schematic, with junction areas and estimated wire loads; so the sign-off command calls each row
"met on the schematic". The drawn blocks alone pass DRC, LVS and extraction and hold their own rows
(`signoff run signoff/matrix.toml`, `signoff run signoff/opamp.toml`: SIGNOFF PASS). The whole
TIA's run ends SIGNOFF OPEN, not signed off: two of the project's own rows from the design review
miss at the slow corners, zt_supply (Zt against VDDA, 0.57 % against 0.3 %) and linear2 (range 2's
linearity, 1.03 % against 1 %), both from the matrix's switches, each with three recorded attempts
(doc/notes/zt-supply-gate-drive.md, doc/notes/linear2-matrix-curvature.md). Rows not met, and parts
not built, stand in signoff/pending, which CI prints.

<!-- results: begin -->
<!-- generated by doc/results.py from the run named below; do not edit -->
Run: CI (.ci/run) on a clean clone of commit 4de36f4 with an empty HOME, 2026-12-25: signoff run signoff/alnorm.toml SIGNOFF OPEN (zt_supply and linear2 on signoff/pending), signoff/matrix.toml and signoff/opamp.toml SIGNOFF PASS; matrix and op-amp extracted (Magic, capacitance, fingers merged), the other blocks schematic; CI took 40 min 0 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance error from 10 kOhm after the on-chip search, typical | at least -1.5, at most 1.5 | 0.13314 | % | tt | 0.13314 | 0.13314 | met on the schematic |
| Transimpedance error from 10 kOhm after the on-chip search, every corner | at least -1.5, at most 1.5 | 0.16152 | % | fast_cold | 0.023347 | 0.16152 | met on the schematic |
| Transimpedance error after the on-chip search, across mismatch | at least -1.5, at most 1.5 | 0.36752 | % | tt sample 11 | -0.15028 | 0.36752 | met on the schematic |
| Transimpedance drift -40 to 125 C, peak to peak, typical process | at most 1.5 | 1.0676 | % | tt | 1.0676 | 1.0676 | met on the schematic |
| Transimpedance drift -40 to 125 C, peak to peak, slow and fast process | at most 6 | 2.9483 | % | fast_hot | 1.7325 | 2.9483 | met on the schematic |
| Stretch: drift at most 0.8 percent, typical process | at most 0.8 | 1.0676 | % | tt | 1.0676 | 1.0676 | missed on the schematic (stretch) |
| Resistor spread below nominal that the trim range covers | at least 25 | 25.629 | % | tt | 25.629 | 25.629 | met on the schematic |
| Resistor spread above nominal that the trim range covers | at least 25 | 26.607 | % | tt | 26.607 | 26.607 | met on the schematic |
| Largest code step of the transimpedance, in magnitude | at most 0.4 | 0.31235 | % | slow_hot | 0.29426 | 0.31235 | met on the schematic |
| -3 dB bandwidth at code 0 and code 255 | at least 10 | 14.697 | MHz | slow_cold | 14.697 | 40.047 | met on the schematic |
| Stretch: -3 dB bandwidth of 20 MHz | at least 20 | 14.697 | MHz | slow_cold | 14.697 | 40.047 | missed on the schematic (stretch) |
| Phase margin of the TIA loop at code 0 and code 255 | at least 55 | 59.079 | deg | fast_hot | 59.079 | 89.917 | met on the schematic |
| Bias start-up: reference current settled after the supply ramp | at most 10 | 0.38754 | us | slow_hot | 0 | 0.38754 | met on the schematic |
| Input-referred noise, 10 kHz to 10 MHz, at 125 C | at most 10 | 7.5054 | nA | fast_cold temp=125 | 5.8025 | 7.5054 | met on the schematic |
| Supply current in normal mode, typical | at most 2 | 1.3 | mA | tt | 1.2511 | 1.3 | met on the schematic |
| Model against transistors, transimpedance, same corner | at most 0.3 | 0.012315 | % | slow_cold | 0.0023003 | 0.012315 | met on the schematic |
| Self-checking logic bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic through the stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow and fast corners with a 5 percent derate | at least 0 | 9.7176 | ns | tt | 9.7176 | 9.7176 | met |
| Hold slack at the slow and fast corners with a 5 percent derate | at least 0 | 0.1108 | ns | tt | 0.1108 | 0.1108 | met |
| Phase margin of the TIA loop in test mode, tester network at ITEST, code 128 | at least 55 | 79.637 | deg | fast_hot | 79.637 | 90.672 | met on the schematic |
| VOUT at each decision of the search within 1 mV of its settled value | at most 1 | 0.013383 | mV | slow_cold | 5.5993e-05 | 0.013383 | met on the schematic |
| Transimpedance error after searches whose last difference is 0, +-0.05 and +-0.5 mV | at least -1.5, at most 1.5 | 0.13314 | % | tt | -0.088648 | 0.13314 | met on the schematic |
| Largest code step across mismatch, typical corner | at most 0.4 | 0.35818 | % | tt sample 18 | 0.30016 | 0.35818 | met |
| Start-up injector's leftover current over IB1, bias running | at most 1 | 0.00013266 | % | fast_hot | 2.5128e-08 | 0.00013266 | met on the schematic |
| Transimpedance shift in normal mode with the clock running and rst_n high | at least -0.05, at most 0.05 | 3.6524e-05 | % | slow_hot | -9.6026e-08 | 3.6524e-05 | met on the schematic |
| The model's transimpedance drift -40 to 125 C at its found code, typical process | at most 1.5 | 1.0726 | % | tt | 1.0726 | 1.0726 | met on the schematic |
| Transimpedance shift with VDDA 3.0 to 3.6 V at the code fused at 3.3 V | at most 0.3 | 0.56957 | % | slow_hot | 0.027998 | 0.56957 | missed on the schematic |
| Recovery after ten times full scale for 1 us, to 10 mV, in each range | at most 1 | 0.15279 | us | slow_cold | 0.10437 | 0.15279 | met on the schematic |
| Range 2 error from 2.5 kOhm at the code range 1's search found, typical | at least -1.5, at most 1.5 | -0.072075 | % | tt | -0.072075 | -0.072075 | met on the schematic |
| Range 2 error from 2.5 kOhm at the code range 1's search found, every corner | at least -1.5, at most 1.5 | -0.71662 | % | slow_cold | -0.71662 | 0.11544 | met on the schematic |
| Range 2 error from 2.5 kOhm at the code range 1's search found, across mismatch | at least -1.5, at most 1.5 | -0.25958 | % | tt sample 19 | -0.25958 | 0.12596 | met on the schematic |
| Range 2 drift -40 to 125 C, peak to peak, at range 1's code found at 27 C, typical | at most 1.5 | 1.086 | % | tt | 1.086 | 1.086 | met on the schematic |
| Range 2 drift -40 to 125 C, peak to peak, slow and fast process | at most 6 | 2.9487 | % | fast_hot | 1.6459 | 2.9487 | met on the schematic |
| Range 2 -3 dB bandwidth at code 0 and code 255 | at least 10 | 14.967 | MHz | slow_cold | 14.967 | 49.903 | met on the schematic |
| Phase margin of the TIA loop in range 2 at code 0 and code 255 | at least 55 | 78.745 | deg | fast_hot | 78.745 | 108.38 | met on the schematic |
| Range 2 input-referred noise, 10 kHz to 10 MHz, at 125 C | at most 60 | 56.246 | nA | fast_cold temp=125 | 40.829 | 56.246 | met on the schematic |
| Range 2: VOUT at 600 uA from the line of the 100 uA chord, in % of the line's rise | at most 1 | 1.0331 | % | slow_cold | 1.0331 | 1.0331 | missed on the schematic |
| VOUT within 1 % of its new value after RANGE changes, both ways, at 100 uA | at most 2 | 0.64254 | us | slow_cold | 0.33675 | 0.64254 | met on the schematic |
| VOUT peak to peak in range 2, settled dark, at 100 uA and at 600 uA, every corner | at most 1 | 0.0031907 | mV | slow_cold | 0.0020073 | 0.0031907 | met on the schematic |
| Model against transistors, range 2 transimpedance, same corner | at most 0.3 | 0.044229 | % | slow_hot | 0.01579 | 0.044229 | met on the schematic |
| Supply current in range 2, VCM buffer on, 600 uA of light, typical | at most 2 | 1.8459 | mA | tt | 1.8459 | 1.8459 | met on the schematic |
| Phase margin at 0.5 and 2.5 pF of photodiode, codes 0 and 255, both ranges | at least 55 | 55.96 | deg | fast_hot | 55.96 | 112.31 | met on the schematic |
| Supply current (VDDA plus VDDD) in power-down, dark and full-scale light, both ranges | at most 1 | 0.12878 | uA | fast_hot | 0.00017295 | 0.12878 | met on the schematic |
| VOUT within 1 % of its settled value after PD falls, dark and full-scale light, both ranges | at most 10 | 0.97736 | us | fast_cold | 0.72039 | 0.97736 | met on the schematic |
| Resistance from S to VCM in power-down under full-scale light (150 uA, 600 uA) | at most 500 | 179.6 | Ohm | slow_hot | 62.751 | 179.6 | met on the schematic |
| Current the VCM pin feeds the IP late in a dark power-down, from the running state and from the operating point, both ranges | at most 1 | 0.07179 | uA | fast_cold | 0.0015164 | 0.07179 | met on the schematic |
| Lowest summing node S in power-down, full-scale light, both ranges | at least 0 | 0.77927 | V | slow_cold | 0.77927 | 0.86556 | met on the schematic |
| Lowest photodiode node IIN in power-down, full-scale light, both ranges | at least 0 | 0.43101 | V | slow_hot | 0.43101 | 0.62769 | met on the schematic |
| Wrong comparator decisions and wrong verdicts in read mode: fused code, bit 7 and bit 0 misread, both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong comparator decisions and wrong verdicts in read mode, across mismatch, typical corner | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Read-back in read mode: CODE_OUT and D7..D0 against the fused code with its misread, both ranges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
<!-- results: end -->

The main curves, from the same run (matrix and op-amp extracted; doc/plots.py draws them from the run's tables):

![Zt against code at the five corners](doc/img/zt_vs_code.png)
![Closed-loop transimpedance at codes 0 and 255](doc/img/zt_vs_freq.png)
![Drift at the code found at 27 C](doc/img/zt_vs_temp.png)

The drawn blocks (KLayout on IHP's PCells; 227.7 x 217.7 um and 113.9 x 70.5 um):

![The matrix with its TGs](doc/img/matrix_layout.png)
![The op-amp](doc/img/opamp_layout.png)

## What is where

| path | what |
|---|---|
| `ip/` | one block a file, hand-written SPICE: `opamp`, `matrix`, `bias`, `comparator`, `ls_up`, `ls_dn`, range 2's `divider` and `vcmbuf`, and the top `alnorm_tia` (never drawn) |
| `layout/matrix.py`, `layout/opamp.py` | the drawn blocks, one KLayout script a block on IHP's PCells (`make layout`, GDS in build/gds/) |
| `layout/merge.py` | the merged extracted netlists the TIA's benches simulate: Magic's fingers back into one device each (`make extracted`) |
| `layout/rules.py` | two kit rules measured by the project's own script on each GDS: LU.b and the wide-line spacing |
| `rtl/alnorm_ctrl.sv` | the test-mode logic: wait, 8-step search MSB first with cmp through a two-flop synchroniser, DONE, CODE_OUT; read mode (the fused code on the matrix and CODE_OUT); normal and read mode combinational |
| `benches/*.sp`, `benches/*.py` | the sign-off benches (`trim`, `trim_vref`, `drift`, `range`, `matrix_mc`, `ac`, `loop`, `noise`, `startup`, `supply`, `zt_supply`, `overload`, `verify` (read-back and verify in read mode), `wake` (power-down and wake-up), `model`, `logic`, `flow`); range 2 runs in trim, drift, ac, loop, noise, supply and overload; `benches/measure.py` holds the decks' measurements |
| `benches/blocks/` | each block's own design benches: `make block BENCH=opamp_ol CORNER=tt` |
| `benches/cosim/ctrl_fuse.sv` | the logic with the bench-side fuse model, for ngspice's d_cosim |
| `model/matrix.py` | the matrix's design equations: all 256 codes from the fitted coefficients, R_L's sizing, mismatch draws (`make model`) |
| `model/alnorm_tia.sv` | the real-number SystemVerilog model of the TIA and its comparator; its coefficients come from block simulations that the `model` bench runs at each corner |
| `benches/logic/`, `benches/logic.py` | the logic's self-checking Icarus bench around the model, with its reset test |
| `flow/` | the logic through the kit's stock OpenROAD flow by one short script (`make flow`), timed at the slow and fast corners with a 5 % derate |
| `signoff/alnorm.toml` | the sign-off configuration of the whole TIA: leaf blocks (matrix and op-amp extracted), benches, the project's own rows, planted faults |
| `signoff/matrix.toml`, `signoff/opamp.toml` | the drawn blocks alone: DRC, LVS, extraction and one row each on a bench that holds the block alone |
| `signoff/pending` | every row not met and every part not built yet, with its figure and reason |
| `doc/model_records.md` | the long records on the model, outside CI: all 256 codes from -40 to 125 C at five corners, and the trim of 1000 dies (`make model-codes`, `make model-yield`) |
| `doc/datasheet.md` | the datasheet; its electrical table and curves are generated from a whole run (`make plots`) |
| `doc/design_review.rst` | the review table: each design-review finding and the test or run that covers it |
| `doc/notes/` | one note per design failure met: what was seen, the cause, the fix |
| `tests/` | Python tests (model, measurements, logic bench), test inputs in `tests/cases/`, planted faults in `tests/faults/` |

## Datasheet

[doc/datasheet.md](doc/datasheet.md): what the IP is, its pins, operating conditions, electrical
characteristics over the corners (each figure naming its run and whether it comes from the extracted
layout, the schematic or the model), the main curves, the test procedure with its timing and what a
saturated or faulty search looks like, application notes, and what was not simulated.
