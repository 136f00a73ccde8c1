# Alnorm datasheet: trimmable 10 kOhm photodiode TIA, IHP SG13G2

This guide tells you what Alnorm does, how you connect it, what it achieves over process, supply
and temperature, how your tester trims it, and what was not simulated. Every figure names the run
that made it and says whether it comes from the extracted layout, the schematic or the model.

## What it is

Alnorm is a transimpedance amplifier for a photodiode in an automotive or industrial optical
receiver (light curtains, encoders). Its transimpedance is trimmed on chip to 10 kOhm at 27 C,
and its temperature-compensated feedback holds its drift from -40 to 125 C to 1.5 % peak to peak
at the typical process. It is built on IHP SG13G2 with the kit's sg13_hv MOS,
rhigh and rsil resistors and MIM capacitor, runs from VDDA 3.0 to 3.6 V, and its logic from a
1.2 V VDDD.

Features:
- 10 kOhm after trim, within 1.5 % at every process corner and across mismatch; drift from -40 to
  125 C at the code found at 27 C at most 1.5 % peak to peak at the typical process and 6 % at the
  slow and fast process corners. Over the kit's statistical spread of rhigh and rsil, the model
  holds 1.5 % at every temperature on 37.8 % of 1000 dies, 92.2 % at their own operating
  temperature ([model_records.md](model_records.md)).
- An 8-bit feedback matrix of temperature-compensated resistors (rhigh in series with rsil in the
  inverse ratio of their temperature coefficients): the trim covers more than +-25 % of resistor
  spread in steps of at most 0.4 %.
- On-chip trim: in test mode your tester sinks 100 uA and drives a reference; the IP's logic runs
  an 8-step binary search on its own comparator in 32 us at a 1 MHz clock and hands you the code to
  fuse.
- Normal mode needs no clock and no reset: the fused code reaches the matrix through gates only.
- More than 10 MHz of bandwidth with your 2 pF photodiode and a 1 pF next stage, at most 10 nA
  rms input noise from 10 kHz to 10 MHz at 125 C, at most 2 mA from VDDA.
- Read-back and verify in test mode (READ with TEST): the fused code on the matrix and on code_out,
  checked on the same comparator at two VREF levels in each range.
- Power-down (PD): at most 1 uA from the supplies at every corner, awake again within 10 us.
- Range 2 for strong light: RANGE = 1 divides the photocurrent by four ahead of the summing node,
  so the same fused code gives 2.5 kOhm and the linear input grows from 150 uA to 600 uA; no
  second trim. Its own rows: 2.5 kOhm within 1.5 % at range 1's code, drift, bandwidth, phase
  margin, noise (60 nA), linearity and the range change within 2 us.

## Block diagram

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

 The divider between the photodiode node (IIN) and the summing node S (the op-amp's - input):
   range 1:  IIN --[TG_b]-- S
   range 2:  IIN --[R_a 1 kOhm]--[TG_a]-- VCMB <-- vcmbuf (unity gain from the VCM pin, on in range 2)
             IIN --[R_b 3 kOhm]--[TG_c]-- S      a quarter of the photocurrent reaches the matrix
```

The analog top is `alnorm_tia` (ip/alnorm_tia.spice); the logic `alnorm_ctrl`
(rtl/alnorm_ctrl.sv) goes into your digital block, in sg13g2 standard cells at 1.2 V, between
your fuses and the IP's D7..D0.

VOUT = VCM + Vos + I_IN x Zt, where I_IN is the current drawn out of IIN (a photodiode with its
cathode on IIN and anode below it, or your tester's sink at ITEST).

Zt, in every row and curve of this datasheet, is the chord (VOUT(100 uA) - VOUT(0)) / 100 uA
in normal mode at the fused code, the chord that the search sets. The small-signal
transimpedance at a given photocurrent is not held to the same band: at the slow corners it
rises with the photocurrent, to more than 1.5 % above 10 kOhm near 150 uA, because the
matrix's switches lose gate drive as VOUT rises (signoff/pending `matrix_switch_share`).

The matrix's resistance R(code) = R_FIX + R_L || R_chain(code) falls as the code rises: code 0 is
the highest transimpedance (about 13.45 kOhm at typical), code 255 the lowest (about 7.90 kOhm;
range bench at tt in the run named in the electrical table, TIA, matrix and op-amp extracted). The
matrix follows the mixed series-parallel structure of "Design and investigation of resistor matrix
for active analog RC filters" (translated title), sections 1 and 2.

## Pins

Analog top `alnorm_tia`, in its port order:

| Pin | Dir | Domain | What it does |
|---|---|---|---|
| IIN | in | VDDA | photodiode input: the current drawn out of it moves VOUT up. In range 1 it is the summing node; in range 2 it feeds the divider. Photodiodes of 0.5 to 2.5 pF (the loop bench's range) |
| ITEST | in | VDDA | test force: your tester's 100 uA sink, through 5.1 kOhm and a switch closed only when TEST = 1; leave it open in the field |
| VOUT | out | VDDA | output, VCM + I_IN x Zt; drives the next stage's 1 pF; linear to 150 uA in range 1 (Zt is the chord: see Block diagram) and 600 uA in range 2 |
| VCM | in | VDDA | common-mode reference, 1.0 V, from a source of 100 Ohm or less, decoupled. While running it feeds only the op-amp's + input and the buffer's input: no photocurrent returns through it in either range; in power-down the light returns through it |
| VREF | in | VDDA | comparator reference: your tester drives VCM + 1.0 V in test mode; hold it at VCM + 1.0 V or leave it driven in the field (the comparator is off) |
| TEST | in | VDDD | 1: test mode (comparator on, ITEST switch closed, D from the search); 0: normal mode |
| RANGE | in | VDDD | 0: range 1, 10 kOhm, to 150 uA; 1: range 2, 2.5 kOhm, to 600 uA (divider and VCM buffer on). Static, or changed with VOUT settled again within 2 us. Hold 0 in test mode: the search runs in range 1 |
| PD | in | VDDD | 1: power-down: every current stops, the start-up is held off, range 2's blocks are off whatever RANGE is, and S and VOUT are held at VCM by switches (the light still flowing returns through S's switch to the VCM pin); 0: running. Hold 0 in test mode |
| D7..D0 | in | VDDD | the code, from alnorm_ctrl's `code` |
| CMP | out | VDDD | the comparator's decision, to alnorm_ctrl's `cmp`; 0 in normal mode |
| VDDA | supply | | 3.0 to 3.6 V |
| VDDD | supply | | 1.08 to 1.32 V (1.2 V nominal) |
| VSS | supply | | ground |

Logic `alnorm_ctrl`:

| Pin | Dir | What it does |
|---|---|---|
| clk | in | the tester's clock, 1 MHz, in test mode only; may stop in the field |
| rst_n | in | asynchronous reset, active low; clears the search and `done`; normal mode ignores it |
| test_en | in | TEST, synchronous to clk while testing |
| read_en | in | READ, synchronous to clk while testing: with test_en, read mode (trim_in on code and code_out, the comparator on, no search); ignored in normal mode |
| cmp | in | CMP, asynchronous: two flops synchronise it |
| trim_in[7:0] | in | the fused code |
| code[7:0] | out | to D7..D0: the search register in test mode, trim_in in normal and read mode (gates only) |
| code_out[7:0] | out | the search result, for your tester to read and fuse; in read mode, trim_in (read-back) |
| done | out | 1 when the search has finished and code_out is valid |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| VCM | | 1.0 | | V |
| Photocurrent drawn out of IIN (linear), range 1 | 0 | | 150 | uA |
| Photocurrent drawn out of IIN (linear), range 2 | 0 | | 600 | uA |
| Photodiode capacitance on IIN (phase margin >= 55 deg at every corner, both ranges) | 0.5 | 2 | 2.5 | pF |
| Load on VOUT (the rows were run with) | | 1 | | pF |
| Test clock | | 1 | | MHz |
| Tester's sink at ITEST in test mode | | 100 | | uA |
| VREF - VCM in test mode | | 1.0 | | V |

Process corners of the runs: tt at 3.3 V and 27 C; slow_cold and slow_hot (ss MOS, resistors and
capacitors at their high corner, 3.0 V, VDDD 1.08 V, -40 and 125 C); fast_cold and fast_hot (ff,
resistors and capacitors low, 3.6 V, VDDD 1.32 V, -40 and 125 C). Mismatch: 20 fixed-seed samples
at tt.

## Electrical characteristics

Min and max are over the corners (or samples) named under "Run at"; Typ is the tt corner's value.
"TIA, matrix and op-amp extracted" means the whole IP on transistors in ngspice with the drawn
matrix and op-amp as their extracted netlists (Magic, wiring capacitance) and the bias, comparator,
level shifters and top as schematic with estimated wire loads; the logic runs as its RTL in
d_cosim where it acts. Model rows come from the real-number model fitted from those blocks at
each corner: its agreement with that TIA, and its own drift at the code its search finds.

<!-- electrical: begin -->
<!-- generated by doc/datasheet.py from the run named below; do not edit -->
Run: CI (.ci/run) on a clean clone of commit 4de36f4 with an empty HOME, 2026-12-25: signoff run signoff/alnorm.toml SIGNOFF OPEN (zt_supply and linear2 on signoff/pending), signoff/matrix.toml and signoff/opamp.toml SIGNOFF PASS; matrix and op-amp extracted (Magic, capacitance, fingers merged), the other blocks schematic; CI took 40 min 0 s

| Parameter | Min | Typ | Max | Unit | Limit | Run at | From |
|---|---|---|---|---|---|---|---|
| Transimpedance error from 10 kOhm after the on-chip search, typical | 0.1331 | 0.1331 | 0.1331 | % | >= -1.5, <= 1.5 | tt | TIA, matrix and op-amp extracted |
| Transimpedance error from 10 kOhm after the on-chip search, every corner | 0.02335 | 0.1331 | 0.1615 | % | >= -1.5, <= 1.5 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Transimpedance error after the on-chip search, across mismatch | -0.1503 |  | 0.3675 | % | >= -1.5, <= 1.5 | 20 samples at tt | TIA, matrix and op-amp extracted |
| Transimpedance drift -40 to 125 C, peak to peak, typical process | 1.068 | 1.068 | 1.068 | % | <= 1.5 | tt | TIA, matrix and op-amp extracted |
| Transimpedance drift -40 to 125 C, peak to peak, slow and fast process | 1.732 |  | 2.948 | % | <= 6 | fast_hot, slow_cold | TIA, matrix and op-amp extracted |
| Stretch: drift at most 0.8 percent, typical process | 1.068 | 1.068 | 1.068 | % | <= 0.8 (stretch) - missed at tt | tt | TIA, matrix and op-amp extracted |
| Resistor spread below nominal that the trim range covers | 25.63 | 25.63 | 25.63 | % | >= 25 | tt | TIA, matrix and op-amp extracted |
| Resistor spread above nominal that the trim range covers | 26.61 | 26.61 | 26.61 | % | >= 25 | tt | TIA, matrix and op-amp extracted |
| Largest code step of the transimpedance, in magnitude | 0.2943 | 0.2943 | 0.3124 | % | <= 0.4 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| -3 dB bandwidth at code 0 and code 255 | 14.7 |  | 40.05 | MHz | >= 10 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Stretch: -3 dB bandwidth of 20 MHz | 14.7 |  | 40.05 | MHz | >= 20 (stretch) - missed at slow_cold, slow_hot, tt | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Phase margin of the TIA loop at code 0 and code 255 | 59.08 |  | 89.92 | deg | >= 55 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Bias start-up: reference current settled after the supply ramp | 0 |  | 0.3875 | us | <= 10 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Input-referred noise, 10 kHz to 10 MHz, at 125 C | 5.803 |  | 7.505 | nA | <= 10 | fast_cold, fast_hot, slow_cold, slow_hot, tt (temp=125) | TIA, matrix and op-amp extracted |
| Supply current in normal mode, typical | 1.251 |  | 1.3 | mA | <= 2 | tt | TIA, matrix and op-amp extracted |
| Model against transistors, transimpedance, same corner | 0.0023 | 0.0023 | 0.01232 | % | <= 0.3 | fast_cold, fast_hot, slow_cold, slow_hot, tt | model fitted from the blocks (matrix and op-amp extracted) |
| Self-checking logic bench around the model: failed checks | 0 | 0 | 0 |  | <= 0 | tt | logic RTL and model, Icarus |
| Reset test in Icarus: outputs unknown after reset | 0 | 0 | 0 |  | <= 0 | tt | logic RTL and model, Icarus |
| Logic through the stock OpenROAD flow: routing and DRC violations | 0 | 0 | 0 |  | <= 0 | tt | logic through OpenROAD, sg13g2 cells |
| Setup slack at the slow and fast corners with a 5 percent derate | 9.718 | 9.718 | 9.718 | ns | >= 0 | tt | logic through OpenROAD, sg13g2 cells |
| Hold slack at the slow and fast corners with a 5 percent derate | 0.1108 | 0.1108 | 0.1108 | ns | >= 0 | tt | logic through OpenROAD, sg13g2 cells |
| Phase margin of the TIA loop in test mode, tester network at ITEST, code 128 | 79.64 | 85.72 | 90.67 | deg | >= 55 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| VOUT at each decision of the search within 1 mV of its settled value | 5.599e-05 | 0.001729 | 0.01338 | mV | <= 1 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Transimpedance error after searches whose last difference is 0, +-0.05 and +-0.5 mV | -0.08865 |  | 0.1331 | % | >= -1.5, <= 1.5 | tt | TIA, matrix and op-amp extracted |
| Largest code step across mismatch, typical corner | 0.3002 |  | 0.3582 | % | <= 0.4 | 20 samples at tt | matrix extracted, alone |
| Start-up injector's leftover current over IB1, bias running | 2.513e-08 | 1.404e-07 | 0.0001327 | % | <= 1 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Transimpedance shift in normal mode with the clock running and rst_n high | -9.603e-08 | 6.106e-08 | 3.652e-05 | % | >= -0.05, <= 0.05 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| The model's transimpedance drift -40 to 125 C at its found code, typical process | 1.073 | 1.073 | 1.073 | % | <= 1.5 | tt | model fitted from the blocks (matrix and op-amp extracted) |
| Transimpedance shift with VDDA 3.0 to 3.6 V at the code fused at 3.3 V | 0.028 | 0.2826 | 0.5696 | % | <= 0.3 - missed at slow_cold, slow_hot | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Recovery after ten times full scale for 1 us, to 10 mV, in each range | 0.1044 | 0.1251 | 0.1528 | us | <= 1 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Range 2 error from 2.5 kOhm at the code range 1's search found, typical | -0.07208 | -0.07208 | -0.07208 | % | >= -1.5, <= 1.5 | tt | TIA, matrix and op-amp extracted |
| Range 2 error from 2.5 kOhm at the code range 1's search found, every corner | -0.7166 | -0.07208 | 0.1154 | % | >= -1.5, <= 1.5 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Range 2 error from 2.5 kOhm at the code range 1's search found, across mismatch | -0.2596 |  | 0.126 | % | >= -1.5, <= 1.5 | 20 samples at tt | TIA, matrix and op-amp extracted |
| Range 2 drift -40 to 125 C, peak to peak, at range 1's code found at 27 C, typical | 1.086 | 1.086 | 1.086 | % | <= 1.5 | tt | TIA, matrix and op-amp extracted |
| Range 2 drift -40 to 125 C, peak to peak, slow and fast process | 1.646 |  | 2.949 | % | <= 6 | fast_hot, slow_cold | TIA, matrix and op-amp extracted |
| Range 2 -3 dB bandwidth at code 0 and code 255 | 14.97 |  | 49.9 | MHz | >= 10 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Phase margin of the TIA loop in range 2 at code 0 and code 255 | 78.74 |  | 108.4 | deg | >= 55 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Range 2 input-referred noise, 10 kHz to 10 MHz, at 125 C | 40.83 |  | 56.25 | nA | <= 60 | fast_cold, fast_hot, slow_cold, slow_hot, tt (temp=125) | TIA, matrix and op-amp extracted |
| Range 2: VOUT at 600 uA from the line of the 100 uA chord, in % of the line's rise | 1.033 |  | 1.033 | % | <= 1 - missed at slow_cold | slow_cold | TIA, matrix and op-amp extracted |
| VOUT within 1 % of its new value after RANGE changes, both ways, at 100 uA | 0.3367 | 0.4738 | 0.6425 | us | <= 2 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| VOUT peak to peak in range 2, settled dark, at 100 uA and at 600 uA, every corner | 0.002007 | 0.002614 | 0.003191 | mV | <= 1 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Model against transistors, range 2 transimpedance, same corner | 0.01579 | 0.02589 | 0.04423 | % | <= 0.3 | fast_cold, fast_hot, slow_cold, slow_hot, tt | model fitted from the blocks (matrix and op-amp extracted) |
| Supply current in range 2, VCM buffer on, 600 uA of light, typical | 1.846 | 1.846 | 1.846 | mA | <= 2 | tt | TIA, matrix and op-amp extracted |
| Phase margin at 0.5 and 2.5 pF of photodiode, codes 0 and 255, both ranges | 55.96 |  | 112.3 | deg | >= 55 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Supply current (VDDA plus VDDD) in power-down, dark and full-scale light, both ranges | 0.000173 | 0.0003343 | 0.1288 | uA | <= 1 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| VOUT within 1 % of its settled value after PD falls, dark and full-scale light, both ranges | 0.7204 | 0.8386 | 0.9774 | us | <= 10 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Resistance from S to VCM in power-down under full-scale light (150 uA, 600 uA) | 62.75 | 98.3 | 179.6 | Ohm | <= 500 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Current through the VCM pin, either way, late in a dark power-down, from the running state and from the operating point, both ranges | 0.001516 | 0.002104 | 0.07179 | uA | <= 1 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Lowest summing node S in power-down, full-scale light, both ranges | 0.7793 | 0.8292 | 0.8656 | V | >= 0 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Lowest photodiode node IIN in power-down, full-scale light, both ranges | 0.431 | 0.5322 | 0.6277 | V | >= 0 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Wrong comparator decisions and wrong verdicts in read mode: fused code, bit 7 and bit 0 misread, both ranges | 0 | 0 | 0 |  | <= 0 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
| Wrong comparator decisions and wrong verdicts in read mode, across mismatch, typical corner | 0 |  | 0 |  | <= 0 | 20 samples at tt | TIA, matrix and op-amp extracted |
| Read-back in read mode: CODE_OUT and D7..D0 against the fused code with its misread, both ranges | 0 | 0 | 0 |  | <= 0 | fast_cold, fast_hot, slow_cold, slow_hot, tt | TIA, matrix and op-amp extracted |
<!-- electrical: end -->

## Curves

All from the run named in the electrical table; generated by doc/plots.py from the benches' own
tables.

Transimpedance against code at the five corners (range bench, chord 0 to 100 uA, range 1; TIA,
matrix and op-amp extracted). The right axis reads range 2: the divider sits ahead of the summing
node, so range 2 is range 1 times the divider's ratio Zt2 / Zt, which the trim bench measured at
its found code at each corner (the axis label gives the mean and the corners' spread):

![Zt against code](img/zt_vs_code.png)

Closed-loop transimpedance against frequency at both ends of the code, code 0 (solid) and code 255
(dashed), with 2 pF on IIN and 1 pF on VOUT, range 1 (left) and range 2 (right) (ac bench; TIA,
matrix and op-amp extracted):

![Zt against frequency](img/zt_vs_freq.png)

Drift at the code the search found at 27 C, -40 to 125 C, one curve a process corner, range 1
(left) and range 2 at the same code (right) (drift bench; TIA, matrix and op-amp extracted):

![Drift](img/zt_vs_temp.png)

Input-referred current noise density at 125 C, code 0 and code 255 (noise bench, .noise of the
continuous-time circuit; TIA, matrix and op-amp extracted):

![Input noise density](img/in_vs_freq.png)

The drawn blocks (KLayout on IHP's PCells, DRC and LVS clean in `signoff run signoff/matrix.toml`
and `signoff/opamp.toml`): the matrix with its transmission gates, 227.7 x 217.7 um, and the
op-amp, 113.9 x 70.5 um (the bounding boxes of the GDS that `make layout` draws, as the run named
in the electrical table built them).

![Matrix layout](img/matrix_layout.png)
![Op-amp layout](img/opamp_layout.png)

## Trimming: the test procedure

Your tester trims each die once, at wafer or final test, at 27 C. The drift rows are for the code
found at 27 C. The search itself lands within 1.5 % at any temperature in the operating range (the
trim row holds at every corner's temperature), but a die trimmed elsewhere drifts from that
temperature, which the drift rows do not cover.

Tester settings:
- VDDA and VDDD within their operating range, VCM at 1.0 V.
- VREF = VCM + 1.0 V (2.0 V), from 50 Ohm or less; an error dV in VREF moves the found Zt by
  dV / 1 V, so hold it within 1 mV for a 0.1 % share of the budget.
- A current sink of 100 uA on ITEST (up to 20 pF of probe and pad), accurate to 0.1 % for a
  0.1 % share of the budget; the photodiode dark (or the die unlit).
- A 1 MHz clock on clk; rst_n, test_en and read_en at VDDD levels, synchronous to clk.

Steps and timing (clock periods T = 1 us):
1. Power up, rst_n low, TEST low. Raise rst_n.
2. Switch the sink on and raise TEST at a clock edge. The comparator and the bias settle during
   8 waiting clocks (8 us).
3. The search runs 24 clocks, three for each bit from bit 7 down: the trial bit is set, the TIA and
   comparator settle for one clock, cmp is synchronised over two clocks, and the bit is kept if
   VOUT > VREF (the resistance still above 10 kOhm) or cleared. The search finds the largest code
   whose VOUT at 100 uA is above VREF plus the comparator's offset: within one step above the
   level that VREF and the two offsets set, so the offsets can leave the found Zt a little below
   10 kOhm (the mismatch row of the electrical table).
4. About 32 us after TEST rose, done rises. Read code_out[7:0] while TEST is still high, and
   check done = 1.
5. Reject the die if code_out is 0 or 255 (a saturated search: the resistors lie outside the trim
   range, or cmp is stuck), or if done never rises within 40 clocks.
6. Blow the fuses with code_out. Keep TEST high and the sink on.
7. Read-back: raise READ (read_en). The fused code (trim_in) now drives the matrix and code_out,
   through gates, and no search runs. Read code_out and compare it with what you blew: a blown bit
   that reads open, or an open fuse that reads blown, shows here, whichever bit it is.
8. Verify in range 1 (RANGE = 0, the sink on, TEST and READ high): set VREF to VCM + 1.0 V - 15 mV
   and read CMP, then VCM + 1.0 V + 15 mV and read CMP. CMP = 1 at the lower level and 0 at the
   upper shows the fused part within +-1.5 % of 10 kOhm. Read CMP 1 us after READ rises (the code
   change), 2 us after RANGE rises, 1.5 us after it falls and 0.5 us after a VREF step: the verify
   bench's levels, cut from its settling to 0.2 mV at the slowest corner (VOUT 1.64 us after RANGE
   rises at slow_cold, 0.46 us after a code change; CMP within 70 ns of a 15 mV step;
   doc/notes/verify-timeline.md, schematic with matrix and op-amp extracted).
9. Verify in range 2 (RANGE = 1): VREF at VCM + 0.25 V - 15 mV and + 15 mV, CMP = 1 then 0: Zt2
   within +-6 % of 2.5 kOhm. This is a check for gross faults only (an open or shorted R_a, R_b or
   divider switch moves Zt2 by 25 % or more): range 1's search trims the offsets into the code, but
   range 2 at that code carries them untrimmed, the op-amp's with a noise gain of 3.5 and the VCM
   buffer's through R_a and R_b, against a quarter of the signal: the verify bench's 20 mismatch
   samples put Zt2 at -3.66 to +2.72 % there (in the run named in the electrical table; about 1.8 %
   sigma, doc/notes/verify-range2-margin.md), so a +-1.5 % window would reject
   good parts (design review Y2). The comparator decides there at 1.25 V of common mode.
10. Drop READ and TEST, switch the sink off, and set RANGE as the field needs; the clock may stop.
11. In the field trim_in holds the fused code, and code = trim_in through gates: no clock and no
   reset act on it (the trim_clock row shows no shift with the clock running or stopped).

What a failing part looks like in read-back and verify (the logic bench runs each on the model; the
verify bench on transistors, see "Verification"):

| Fault | code_out in read mode | CMP at the lower, upper level |
|---|---|---|
| a good part | the code you blew | 1, 0 in both ranges |
| bit 7 reads 0 where it was blown to 1 (or the whole code off by the MSB) | bit 7 differs | 1, 1: the resistance a quarter too high |
| bit 7 reads 1 where it was left 0 | bit 7 differs | 0, 0: too low |
| bit 0 reads wrong | bit 0 differs | 1, 0: one step (at most 0.4 %) stays inside the window; only read-back finds it |
| range 2's divider open or shorted (the plan's analysis: Zt2 moves 25 % or more; not simulated) | the code you blew | range 1: 1, 0; range 2: 1, 1 or 0, 0 |

What a faulty or aborted search shows (the logic bench runs each case, see "Verification"):

| Case | done | code_out |
|---|---|---|
| a good search | 1 | the code to fuse, 1 to 254 |
| resistors above the range (every code decides VOUT > VREF) | 1 | 255: reject |
| resistors below the range (no code does) | 1 | 0: reject |
| cmp stuck at 1 | 1 | 255: reject |
| cmp stuck at 0 | 1 | 0: reject |
| TEST dropped mid-search | 0 | the partial register, known (no unknown bit); never fuse without done |
| clock stopped mid-search | 0 | the partial register, known; never fuse without done |
| READ raised mid-search | 0 | trim_in while READ is high; the partial register, known, after it falls |

Raising TEST again after a dropped TEST, or dropping READ after a READ raised mid-search, starts a
fresh search (8 waiting clocks, then 24). Once done
has risen, it stays high until rst_n falls: pulse rst_n low before you search the same die again.

## Power-down

PD = 1 (VDDD level, through the IP's own level shifter) powers the whole IP down: the bias's
mirror and core are held in their zero-current state and its start-up is held off, its three bias
lines are tied to VSS so every consumer's diode sits at 0 V, the op-amp's own switches hold its
first stage and its bias gate off, range 2's divider and VCM buffer are held off whatever RANGE
is, and two switches hold the summing node S and VOUT at VCM. PD overrides RANGE; hold TEST low.

| Parameter | Limit | Row |
|---|---|---|
| Supply current, VDDA plus VDDD, dark and full-scale light, both ranges | <= 1 uA | idd_pd |
| Current through the VCM pin, either way, dark | <= 1 uA | ivcm_pd |
| VOUT within 1 % of its settled value after PD falls, from dark and full-scale light, each range | <= 10 us | wake_us |
| S to VCM under full-scale light (150 uA, 600 uA) | <= 500 Ohm | pd_switch |
| Lowest S and IIN in power-down, full-scale light | >= 0 V | pd_s_min, pd_iin_min |

The electrical table gives each row's figures at the five corners (wake bench; in the run named
there: at most 0.129 uA at fast_hot, 0.0002 to 0.020 uA at the other corners; wake-up within
0.72 to 0.98 us; the switch 63 to 180 Ohm; TIA, matrix and op-amp extracted). Light that falls
on the photodiode in power-down still flows: it returns through S's switch to the VCM pin, so your
VCM source must take the full-scale photocurrent (150 uA in range 1, 600 uA in range 2) while PD is
high; S and IIN stay above VSS, so no junction to the substrate conducts (design review Y5). The
wake-up starts the bias from its zero-current state through its start-up, as at power-up; from
full-scale light in range 2 the photodiode node IIN dips below VSS for up to 0.48 us as the
divider takes over from range 1's switch (to -0.54 V at slow_cold and -0.28 V at tt, wake bench in
the run named in the electrical table), as in an overload: see "Overload" in the application notes.

## Application notes

- Photodiode and bandwidth: the bandwidth rows were run with 2 pF on IIN and 1 pF on VOUT. The
  loop holds at least 55 deg of phase margin from 0.5 to 2.5 pF of photodiode at both code ends, in
  both ranges, at every corner (row pm_cpd; the least margin is at fast_hot, range 1, 2.5 pF, code
  255). At 3 pF fast_hot fell to 53.5 deg (loop bench, sim, matrix and op-amp extracted,
  2026-12-24): stay within 2.5 pF, or re-run benches/loop.sp with yours.
- VCM's load: while running, VCM feeds only the op-amp's + input and the VCM buffer's input (in
  power-down it takes the light back: see "Power-down"). In range 2 three
  quarters of the photocurrent (450 uA at 600 uA, about 4.5 mA in an overload) return through
  R_a to the on-chip buffer's output VCMB, not to the VCM pin; the pin needs no more than in
  range 1 (the benches drive it from 100 Ohm). The buffer's offset moves VOUT, not Zt2: the chord
  cancels it. Its output resistance rises to tens of Ohm at 1 MHz (signoff/pending
  `vcmbuf_rout`), which adds to R_a there: Zt2 peaks a little before its pole (ac bench,
  1.8 dB of peaking in range 2 at tt at code 255, 0.1 dB at code 0, in the run named in the
  electrical table).
- Range change: RANGE is a static choice of your receiver, or changed on the fly: VOUT is within
  1 % of its new value within 2 us after RANGE changes, both ways, at 100 uA (row range_switch;
  0.47 us at tt, 0.64 us at slow_cold, in the run named in the electrical table). The buffer starts
  from VCM (held at the VCM pin by 100 kOhm while off), so the first range 2 sample after the change is
  already centred. Search in range 1 (RANGE = 0): the fused code serves both ranges.
- Overload: after ten times full scale for 1 us (1.5 mA in range 1, 6 mA in range 2), VOUT is
  within 10 mV of its settled value within 1 us of the light falling (row overload_us, every
  corner). During the overload VOUT stops at its upper limit and the photodiode node is pulled
  below VSS (IIN about 2.0 V below VCM in range 1 and 2.5 V in range 2 at tt, overload bench in the
  run named in the electrical table): these n+ junctions
  to the substrate forward-bias and clamp it - ITEST's test switch (and so the ITEST pad), the
  matrix's bit-0 switch node, the divider's TG_a and TG_c nodes and range 2's capacitor switch;
  in range 1 the parked buffer's output gate rises about 0.3 V above VDDA (its p+ to the n-well).
  Place a substrate contact ring around the IP's input side to collect what they inject
  (doc/notes/overload-junctions.md gives each node's excursion).
- Supply and the error budget: a part trimmed at one VDDA and run at another moves its Zt (row
  zt_supply: trimmed at 3.3 V, run at 3.0 and 3.6 V; the run named in the electrical table). At tt
  the shift is 0.28 %, at the fast corners below 0.07 %, but at the slow corners 0.57 %, above the row's 0.3 % (signoff/pending,
  doc/notes/zt-supply-gate-drive.md): the matrix's switches lose gate drive at 3.0 V. Budget at
  tt from the runs named in the electrical table: trim error + drift peak to peak + supply shift
  = 0.13 + 1.07 + 0.28 = 1.48 %, inside 1.5 %, with nothing left; trim at the VDDA the part will
  run at if your system allows, which removes the supply term.
- Supplies: decouple VDDA and VDDD on chip; the runs used 1 Ohm and 100 nF. VCM from 100 Ohm with
  10 nF.
- Start-up: the bias has a start-up injector that leaves the zero-current state on any supply ramp
  (startup bench, every corner, ramps from 0 V with every node at 0, PD low); the IP needs no enable beyond PD low.
- VREF in the field: the comparator is off when TEST = 0; VREF may stay driven.
- The 0 V probes: ip/alnorm_tia.spice holds three 0 V sources, VPRB (between the op-amp's
  output and VOUT, the loop bench's injection point) and VIB1, VIB2 (on the two bias lines, read
  by the startup bench), and ip/vcmbuf.spice one, VPRB (between the buffer's output and its sense
  line, the injection point of its block bench's loop gain). In your netlist for LVS or a top-level
  simulation, short each of them (a wire).
- At ss with low resistors at -40 C, a crossing outside the five corners, the matrix's MSB carry
  (code 127 to 128) steps by about one LSB the wrong way (schematic, `make crossings`; signoff/pending
  `matrix_msb_dnl`): the search there still landed within budget (+0.08 %).

## Circuit description

One block a file in ip/, each a hand-written SPICE subcircuit on sg13_hv MOS with the kit's
resistors and capacitors; the reasons for each device's size stand beside it. The op-amp and the
matrix are drawn (layout/); the other blocks are schematic, with estimated wire loads as plain
capacitors until they are drawn.

Bias (ip/bias.spice). A beta multiplier: the NMOS diode XMN1 and XMN2, four times its size,
degenerated by the rppd resistor XR, under a 1:1 PMOS mirror. The NMOS run in weak inversion, so I
is about n Vt ln(4) / R, sized for 10 uA a branch at tt, and the gm of a weak-inversion consumer
(the op-amp's input pair) tracks ln(4) / R over temperature. IB1, IB2 and IB3 are PMOS copies that
source 10 uA each into the op-amp's, the comparator's and the VCM buffer's diode-connected NMOS.
Start-up: a weak PMOS stack pulls the node su up; once the core runs, XMS2 (a copy of XMN1) holds
su near VSS and the injector XMS3 is off. In the zero-current state su is high and XMS3 pulls the
mirror's gate down, which starts the core. Power-down (PD at VDDA, PDB at VSS) holds the core in
its zero-current state (mirror gate at VDDA, nbias at VSS), opens the start-up's pull-up, holds su
low and ties IB1, IB2 and IB3 to VSS, so every consumer's diode sits at 0 V.

Matrix (ip/matrix.spice). R(code) = R_FIX + R_L || R_chain(code), after "Design and investigation
of resistor matrix for active analog RC filters" (translated title), sections 1 and 2: the fixed
series resistor R_FIX (XRFH, XRFS, node xfix to B); the fixed parallel resistor R_L (XRLH1-5,
XRLS1-20, A to xfix), which sets R(code 0); the series branches R_Nk in the current path (XRNk*,
bits 0 to 7 in ascending order from A); and the parallel branches R_Pk across each R_Nk, switched
by the transmission gate XMNk/XMPk (XRPk*). Setting bit k (Gk = VDDA, GkB = VSS) closes its gate
and lowers R_chain by D_k = R_Nk^2 / (R_Nk + R_Pk + R_TGk). Every resistor is rhigh in series with
rsil, R_rsil / R_rhigh = 0.719 at 27 C with the heads, so the two materials' first-order drifts
cancel at about 42.5 C. Each rhigh piece is 4 um long, so the heads are the same fraction of every
resistor; pieces in series, each its own instance, set the mismatch of a weight (n pieces n times
as wide: sigma / n). The code ends' values are under "Block diagram".

Divider (ip/divider.spice). In range 1 (RG = VSS) TG_b joins the photodiode node P to the summing
node S; TG_a and TG_c are open. In range 2 (RG = VDDA) TG_b is open; P returns to VCMB (the VCM
buffer) through R_a and TG_a and to S through R_b and TG_c, so a quarter of the photocurrent
reaches S: Zt2 = R(code) R_a' / (R_a' + R_b'), with R_a' = R_a + R_TGa and R_b' = R_b + R_TGc = 3
R_a'. R_a and R_b are 2 and 6 identical 500 Ohm units (rhigh in series with rsil in the matrix's
split, heads included), drawn common-centroid B A B B B B A B, so process, temperature and the
kit's mismatch mean move both alike. TG_a is three copies of TG_c, both at VCM with the same gate
drive, so R_TGc = 3 R_TGa and the switches scale with the ratio.

VCM buffer (ip/vcmbuf.spice). Unity gain from the VCM pin to VCMB, the return of R_a in range 2: a
folded-cascode first stage (PMOS pair at 1.0 V in, NMOS folding sinks degenerated by rhigh, NMOS
cascodes, a PMOS mirror on top) into a PMOS common-source output device over a small NMOS sink,
with Miller compensation; the output sources on demand (0 to 450 uA in range 2, about 4.5 mA in an
overload). VCMB's noise reaches the TIA's input as en / R_a' (1 kOhm): the pair runs near weak
inversion at 37.5 uA a side, and the sinks' noise is their degeneration's 4kT/R
(doc/notes/vcmbuf-noise.md). EN = VSS (outside range 2) opens the IB line and parks every gate so
that no branch conducts, the output device's gate at VDDA; 100 kOhm holds VCMB at VCM. Its block
bench (`make block BENCH=vcmbuf`, schematic, bias and divider on transistors, 2026-12-25), at 0, 75
and 450 uA of load: at tt 145 uA with IB (budget 150 uA), phase margin 66.9 to 68.6 deg (unity gain
at 31 to 85 MHz), output resistance 0.05 to 0.32 Ohm at DC, 8.6 to 42.5 Ohm at 1 MHz and 68 to 385
Ohm at 10 MHz (signoff/pending `vcmbuf_rout`), offset at most 0.057 mV, turn-on 0.45 us, overload
recovery 0.10 us, en at 125 C 8.2 nV/rtHz at 1 MHz, 8.5 at 5 MHz and 13.7 at 10 kHz; at fast_hot
phase margin 63.8 to 67.3 deg and en 7.6 nV/rtHz at 1 MHz; at slow_cold phase margin 66.5 to 72.0
deg and turn-on 0.63 us.

Comparator (ip/comparator.spice). Continuous-time, on in test mode only: an NMOS pair with a PMOS
mirror load, a PMOS/NMOS gain stage and a CMOS inverter; OUT = VDDA when INP > INN. EN = VSS opens
every branch and holds OUT at VSS. IB: 10 uA from the bias into the diode XMNB. The gain stage
copies the mirror diode (one of its 16 units) and the tail (one of its 32), so it balances exactly
where the pair balances, at any corner and VDDA, and the inverter's trip-point gap is divided by
the gain of both stages, not the first alone. The INP transistor drives the mirror's diode, a low
impedance, so INP sees a Miller gain of about 2. Block benches (`make block`, schematic, with ls_dn
as its load and an ideal 10 uA source in place of the bias, 2026-12-25): comp_trip at the five
corners, systematic offset -0.043 to +0.031 mV and 92.6 to 93.1 uA in test mode (10 IB, 80 tail,
2.5 gain stage); comp_trip over 10 mismatch samples at tt (`signoff sim build/blocks/comp_trip.toml
comp_trip --corner tt --samples 10`), sigma of the offset 0.52 mV; comp_decide at the five corners,
decision at +-1 mV after 1 V of the other sign, through ls_dn, 18 to 23 ns for the rising and 115
to 159 ns for the falling decision (slow_hot the slowest). Its input capacitance is over the plan's
budget (signoff/pending `comparator_cin`, doc/notes/comparator-cin-vs-offset.md).

Level shifters. ls_up (ip/ls_up.spice) takes the 1.2 V logic to VDDA: a cross-coupled PMOS latch
with NMOS pull-downs driven from VDDD; OUT follows IN at VDDA level and OUTB is its complement,
with no static current in either state. Its hardest case is VDDD 1.08 V with VDDA 3.6 V at
slow_cold, where the pull-downs have only 1.08 V of gate and must still win against the latch.
ls_dn (ip/ls_dn.spice) takes the comparator's 0/VDDA output to the logic, non-inverting: two
sg13_hv inverters on VDDD. The thick gate takes VDDA on the first stage, and with IN = VDDA the
first PMOS's gate stands VDDA - VDDD above its source and it is fully off, so there is no static
current in either state and no latch is needed.

## Verification

The figures above come from `signoff run signoff/alnorm.toml` (run named in the table). It runs
every bench at the five corners (and 20 mismatch samples for the mismatch rows): trim (the search on
transistors with the logic in d_cosim, then Zt in normal mode), trim_vref (the comparator
undecided at the last step), drift, range, matrix_mc, ac, loop (including test mode with the
tester's network, and the photodiode at 0.5 and 2.5 pF), noise, startup, supply, zt_supply (Zt
against VDDA at the fused code), overload, verify (the search, then read mode with the fused code
and with bit 7 and bit 0 misread, in both ranges at the window's two VREF levels: every decision
and every verdict, and the read-back), wake (power-down current and wake-up, dark and at full
scale in each range), the model against the transistors, the logic's bench around the model with
its reset test and its read mode (walking ones and zeros read back, the verify decisions in both
ranges, read mode entered and left mid-search), and the logic through OpenROAD. Range 2 runs in the trim,
drift, ac, loop, noise, supply and overload benches. The drawn blocks have
configurations of their own (signoff/matrix.toml, signoff/opamp.toml: DRC, LVS, extraction and
their rows). Planted faults must each fail their check: a logic slip, read mode leaving the search
register on the matrix (fails the logic bench), a bias without start-up, a start-up left ungated in
power-down (fails idd_pd), a
swapped mirror finger in the op-amp layout, the divider's R_a returned to the VCM pin instead of
the VCM buffer (fails zt2_tt: Zt2 2.4 % low through the bench's 100 Ohm VCM source), and a matrix
branch whose materials are split the wrong way (the matrix re-drawn and re-extracted; the model fitted from it fails the project's row
`model_drift`, the model's drift at its found code within 1.5 % at tt).

## What was not simulated

- The comparator, bias, level shifters, the divider, the VCM buffer and the top are not drawn:
  their figures are schematic with
  estimated wire loads; the matrix and the op-amp are extracted with capacitance only (no wiring
  resistance, no inductance).
- Noise is the continuous-time .noise of normal mode; ngspice has no periodic noise analysis and
  its devices are silent in transient, so the noise during the search is not simulated.
- Photodiode models, ESD and pads, package and bond wires, and supply ripple (PSRR) are not
  simulated; the photodiode is a current source with 2 pF.
- The fuses and their programming are outside the IP; the benches model a blown fuse as a register
  that takes code_out when done rises, and a fuse that reads wrong as bit 7 or bit 0 flipped as it
  is read.
- Ageing, radiation and long-term drift of the poly resistors are not simulated.
- The crossings of process and passives outside the five corners ran at design time only
  (`make crossings`, schematic), not in sign-off.
- Long records (every code at every temperature and corner, the trim over 1000 dies) come from
  the model, not from transistors: [model_records.md](model_records.md).
