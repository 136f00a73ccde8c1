# Matrix: the fixed parallel resistor R_L

## What was seen
The matrix had a fixed series resistor and eight switched series branches, but no fixed
parallel resistor, which the matrix's structure in the seed paper ("Design and investigation of
resistor matrix for active analog RC filters", translated title, sections 1 and 2) and the
specification both name. An R_L across the chain compresses the steps towards code 0 and costs
rsil squares, capacitance inside the feedback network and mismatch margin at the carries.

## Sizing in the model
`size_parallel()` in model/matrix.py keeps R_FIX at 300 Ohm, scales every R_Nk by one factor and
every bit weight by another (through R_Pk), and solves both so that R_FIX + R_L || R_chain spans
13.45 to 7.90 kOhm at tt. That range still covers 25.6 % and 26.6 % of resistor spread. Runs of
the model at R_L = 60, 80, 90, 95, 100 and 150 kOhm with 400 kit-like mismatch draws each (seed 1,
mean of +1 sigma as the kit draws) gave these results.

| R_L (kOhm) | step tt (%) | step slow_hot (%) | worst of 400 draws (%) | draws above 0.4 % | rsil squares | C at code 157 (fF) |
|---|---|---|---|---|---|---|
| none, 13.45 / 7.90 kOhm | 0.276 | 0.304 | 0.401 | 1 | 2666 | 1228 |
| 80 | 0.299 | 0.318 | 0.403 | 1 | 7813 | 1367 |
| 90 | 0.295 | 0.316 | 0.399 | 0 | 8404 | 1396 |
| 95 | 0.294 | 0.315 | 0.397 | 0 | 8703 | 1411 |
| 100 | 0.293 | 0.315 | 0.396 | 0 | 9002 | 1425 |
| 150 | 0.287 | 0.311 | 0.386 | 0 | 12045 | 1559 |

R_L = 95 kOhm was chosen: it keeps the rsil budget of 9000 squares, and its draws are no worse
than the design it replaces. It is drawn as five rhigh pieces 0.585 um wide and twenty rsil
pieces 146.25 um long. Its own mismatch scales R as a whole and moves no step, so its rhigh is
narrow.

## Against the matrix it replaces
The figures come from model/matrix.py (`make model` and its mc_step_max over 400 draws), with
the drawn sizes snapped to the kit's 5 nm grid.

| figure | before (no R_L) | with R_L = 95 kOhm |
|---|---|---|
| R at code 0 / 255, tt | 13.62 / 7.76 kOhm | 13.45 / 7.90 kOhm |
| cover low / high | 26.6 / 28.9 % | 25.6 / 26.6 % |
| largest step at tt, slow_cold, slow_hot, fast_cold, fast_hot | 0.297, 0.303, 0.327, 0.305, 0.297 % | 0.294, 0.301, 0.313, 0.302, 0.294 % |
| 400 mismatch draws: worst step, draws above 0.4 % | 0.409 %, 1 | 0.395 %, 0 |
| rsil squares | 2577 | 8702 |
| poly area | 4809 um2 | 5995 um2 |
| capacitance at codes 0 / 157 / 255 | 964 / 1227 / 1445 fF | 1148 / 1411 / 1628 fF |
| switch share of R at code 157 | 0.82 % | 0.71 % |
| resistor drift at the 10 kOhm code, tt | 0.91 %, vertex 42.4 C | 0.91 %, vertex 42.6 C |

`budgets()` counted one rsil piece of each composite, 2351 squares where the netlist has 2577:
it now counts every piece, and a test holds it.

## Cost
About 185 fF more inside the feedback network, on top of a matrix already over its 0.5 pF
budget (signoff/pending, `matrix_capacitance`). The transistor runs that judge it are range,
trim, drift, ac and loop.
