# range: the bench's own time step fails its settled test

**Seen.** Range at the crossing ff_highres (ff, VDDA 3.6 V, 125 C, resistors and capacitors
wcs), schematic: 13 codes unsettled, so no step figure, and 45 half-current codes unsettled.
In the last 60 ns of a phase VOUT moved by up to 105 uV (lit) and 110 uV (50 uA), against the
100 uV settled test; 58 uV at tt. With the fixed parallel resistor R_L in the matrix it got
worse: 160 uV, 76 codes unsettled. A single 0 to 100 uA step at code 35 settles within 1 uV in
300 ns: the circuit has no such tail.

**Cause.** Integration error. Through the flat end of each 300 ns phase ngspice ran at the
deck's 20 ns maximum step (gear, reltol 1e-4, trtol 7: the truncation-error control asks for no
less), and the error moved VOUT by tens of microvolts there. The move falls as about the step's
2.5th power. Codes 0..38 at ff_highres, matrix without R_L, one core:

| maximum step | tail, lit (uV) | tail, 50 uA (uV) | CPU time |
|---|---|---|---|
| 20 ns | 104.5 | 110.1 | 32.0 s |
| 20 ns, trtol=1 | 28.3 | 30.7 | 56.3 s |
| 10 ns | 17.5 | 16.0 | 34.2 s |
| 8 ns | 10.6 | 10.3 | 37.3 s |
| 4 ns | 1.3 | 1.3 | 45.6 s |

**Fix.** Maximum step 8 ns in benches/range.sp (`tran 5n 230.4u 0 8n`). The settled test in
benches/measure.py is unchanged. A tighter trtol costs more and leaves more.

**Cost.** Whole runs, one core, the same netlist before and after:

| run | step | tail, lit / 50 uA (uV) | unsettled | time points | CPU time |
|---|---|---|---|---|---|
| tt, matrix without R_L | 20 ns | 58.2 / 48.7 | 0 | 56074 | 253 s |
| tt, matrix without R_L | 8 ns | 4.7 / 4.3 | 0 | 66665 | 296 s (+17 %) |
| ff_highres, R_L matrix | 20 ns | 159.9 / 170.2 | 76 | 55854 | 253 s |
| ff_highres, R_L matrix | 8 ns | 19.9 / 19.5 | 0 | 66166 | 308 s (+22 %) |

A fifth of the test left at the worst crossing, for about a fifth more time a range run.
