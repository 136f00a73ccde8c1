# Alnorm: trimmable photodiode transimpedance amplifier on IHP SG13G2

Alnorm is an analog IP for automotive and industrial optical receivers (light curtains,
encoders): a photodiode transimpedance amplifier whose 10 kOhm is held within 1.5 % after an
on-chip trim, from -40 to 125 C, on IHP SG13G2 with sg13_hv MOS at VDDA 3.0 to 3.6 V and a 1.2 V
logic supply. Its feedback is an 8-bit switched matrix of temperature-compensated resistors
(rhigh in series with rsil, split in the inverse ratio of their temperature coefficients); in
test mode the tester sinks 100 uA and drives a reference 1.0 V above VCM, and the logic's binary
search on a comparator finds the code to fuse. The matrix follows the mixed series-parallel
equations of "Design and investigation of resistor matrix for active analog RC filters"
(translated title), sections 1 and 2, with coefficients fitted from the kit's models.

```
                        Cf (cmim, 0.9 pF)
                   +-------||--------+
                   |     matrix      |                 VOUT -> next stage (1 pF)
 IIN ------+-------+--[ 8 bits, TGs ]--+----------------+------------------+
 photodiode|       |  rsil + rhigh     |                |                  |
 2 pF      |       +-------------------+   +-------+    |  INP +-----------+   +-------+
           +-------------------------------|- opamp|----+------|comparator |---| ls_dn |--> CMP
 ITEST --[R_iso 5.1k]--[TG, test only]--IIN|+      |     VREF--| INN  EN   |   +-------+
 (tester: 100 uA sink)            VCM -----+-------+           +-----^-----+
                 G7/G7B..G0/G0B (VDDA) <-- 8 x ls_up <-- D7..D0 (VDDD)  |
                                        TEST --> ls_up ------------------+--> TG of ITEST
 logic alnorm_ctrl (SystemVerilog, VDDD): D = TEST ? search register : TRIM_IN (combinational)
 bias: beta multiplier with start-up, 10 uA to the op-amp (IB1) and to the comparator (IB2)
```

## First two commands

```
make trim    # the whole TIA on transistors trims itself at typical, prints code and zt_err_pct
make test    # what CI calls: Python tests of the model and the measurements, the logic in Icarus and Yosys
```

They need what this machine has: ngspice 45 (with d_cosim and OSDI), Icarus Verilog, Yosys
(with read_slang), Python 3 with pip (`make test` installs pytest and numpy from
requirements.txt), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and the sign-off command
`signoff`, which runs every bench at its corners and judges every figure against the
specification's limits (signoff/alnorm.limits.toml). Only a run whose last line is
`SIGNOFF PASS` is signed off; `signoff sim`, `SIGNOFF OPEN`, `PARTIAL` and `FAIL` are not.

One `trim` run (the search in test mode, then the chord in normal mode, 52 us of transient with
the logic in d_cosim) takes about 25 s at tt on one core (schematic). The whole CI (`.ci/run`:
the tests, then `signoff run` on every configuration in signoff/) took the time given under
the results below.

## Results

Every figure comes from the schematic (hand-written SPICE of every block, with estimated wire
loads and junction areas); nothing is drawn or extracted yet, and no row that asks for an
extracted layout is met as such (signoff/pending, `extracted_trim_drift_ac`). Rows not met, and
parts not built, stand in signoff/pending, which CI prints.

<!-- results: begin -->
<!-- results: end -->

The main curves, from the same run (schematic; docs/plots.py draws them from the run's tables):

![Zt against code at the five corners](docs/img/zt_vs_code.png)
![Closed-loop transimpedance at codes 0 and 255](docs/img/zt_vs_freq.png)
![Drift at the code found at 27 C](docs/img/zt_vs_temp.png)

## What is where

| path | what |
|---|---|
| `ip/` | one block a file, hand-written SPICE: `opamp`, `matrix`, `bias`, `comparator`, `ls_up`, `ls_dn`, and the top `alnorm_tia` (never drawn) |
| `rtl/alnorm_ctrl.sv` | the test-mode logic: wait, 8-step search MSB first with cmp through a two-flop synchroniser, DONE, CODE_OUT; normal mode combinational |
| `benches/*.sp`, `benches/*.py` | the sign-off benches (`trim`, `trim_vref`, `drift`, `range`, `ac`, `loop`, `noise`, `startup`, `supply`); `benches/measure.py` holds their measurements |
| `benches/blocks/` | each block's own design benches: `make block BENCH=opamp_ol CORNER=tt` |
| `benches/cosim/ctrl_fuse.sv` | the logic with the bench-side fuse model, for ngspice's d_cosim |
| `model/matrix.py` | the matrix's design equations: all 256 codes from the fitted coefficients (`make model`) |
| `signoff/alnorm.toml` | the sign-off configuration: leaf blocks, benches, the project's own rows, planted faults |
| `signoff/pending` | every row not met and every part not built yet, with its figure and reason |
| `docs/review.md` | the review table: each design-review finding and the test or run that covers it |
| `docs/notes/` | one note per design failure met: what was seen, the cause, the fix |
| `tests/` | Python tests (model, measurements, logic bench), test inputs in `tests/cases/`, planted faults in `tests/faults/` |

## Test procedure (first cut)

1. Power VDDA and VDDD; hold rst_n low, then release it; TEST = 0, the clock static.
2. Sink 100 uA at ITEST (the tester's force path stays behind R_iso and a switch closed only in
   test mode), drive VREF = VCM + 1.0 V and a 1 MHz clock, raise TEST.
3. After 8 clocks (longer than the comparator's enable time) the logic runs 8 steps of 3 clocks,
   MSB first: set bit k, sample CMP through the synchroniser, keep bit k if CMP = 1 (VOUT above
   VREF: the resistance is still above 10 kOhm). DONE rises about 32 us after TEST.
4. Read CODE_OUT and fuse it to TRIM_IN. Lower TEST and release ITEST; in the field the clock may
   stay static and rst_n at either level: normal mode takes TRIM_IN through gates only.

The search lands on the largest code whose resistance is still above 10 kOhm, within one step
(about 0.3 %) above the target.
