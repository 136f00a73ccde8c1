# verify: the read mode's levels, cut from the first runs

**Seen.** The first cut of benches/verify.sp gave every VREF level 0.8 us, a level after a range
change 2.0 us and one after a code change 2.5 us (read mode 33.0 to 49.6 us). `signoff sim
signoff/alnorm.toml verify --corner C --samples 0` at the five corners (matrix and op-amp extracted,
the other blocks schematic, 2026-12-25) gave verify_errors 0 and readback_errors 0 at each. VOUT came
within 0.2 mV of its value in the level's window, counted from the change:

| change | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| RANGE up (range 1 to 2), 100 uA | 1.27 us | 1.64 us | 1.33 us | 1.12 us | 0.90 us |
| RANGE down (bit 7 misread) | 0.85 | 1.14 | 0.94 | 0.63 | 0.55 |
| misread7 up (range 2) | 0.07 | 0.09 | 0.09 | 0.04 | 0.05 |
| misread7 down, misread0 up (range 1) | 0.38 | 0.46 | 0.44 | 0.32 | 0.31 |

CMP changed within 70 ns of each 15 mV VREF step at every corner. 54 to 68 s a run, one core.

**Cause.** The first levels were guesses from the range_switch row (2 us to 1 %) and the search's
1 us a bit; the runs show most of each level idle, in a bench run at 5 corners and 20 samples.

**Fix.** Each level after a change is the slowest corner's time to 0.2 mV plus the 0.22 us window,
rounded up: RANGE up 2.0 us, RANGE down 1.5 us, a code change 1.0 us; the other levels 0.5 us
(three times the comparator's 70 ns before the window). READ rises at 32.7 us, 0.2 us after DONE
(the bit-0 decision's 1-LSB step has settled by then). Read mode now runs 32.7 to 43.7 us, 5.9 us
shorter. The same five runs (commit 4803526) gave the same figures: verify_errors 0,
readback_errors 0, the smallest margin |VOUT - VREF| 11.83 mV at slow_cold, and VOUT's
worst move between a case's two windows 0.084 mV (slow_cold).
