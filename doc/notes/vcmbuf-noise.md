# vcmbuf: noise2 missed at fast_hot, 65.9 nA against 60 nA

**Seen.** Row noise2 (range 2 input-referred noise, 10 kHz to 10 MHz, 125 C, codes 0 and 255) at
fast_hot: 65.87 nA. The noise bench's split there (nA): vcmbuf 43.2, divider resistors 30.0, op-amp
pair 25.7, matrix 22.1, op-amp rest 19.3, bias 8.2; without the buffer the sum would be 49.7 nA. At
tt: 57.1 nA, vcmbuf 37.2. The buffer's en at VCMB reaches the input as en / R_a' (1 kOhm); its block
bench (benches/blocks/vcmbuf.sp, 125 C) gave 13.2 nV/rtHz at 1 MHz and 5 MHz, 26.9 at 10 kHz (tt),
12.3 at 1 MHz (fast_hot) (schematic, 2026-12-24).

**Cause.** Two parts of the first stage, nearly equal. The PMOS pair (240u/1u at 37 uA a side,
125 C) sat in moderate inversion, gm 0.43 mS (gm/Id 11), not in the weak inversion its comment
assumed. The NMOS folding sinks (17 x 2u/4u at 52 uA) had gm 0.23 mS, half the pair's: their
current noise 4kT g gm went into f1/f2 whole and, referred to the input, added about 60 % to the
pair's noise power. The PMOS mirror on top (12.5 uA) added 20 % more. A .noise run with every
device's share (block bench circuit, tt, 125 C) ranked them pair, sinks, mirror, with the rest
(output stage, bias, Rz) below 2 % each.

**Fix** (ip/vcmbuf.spice).
- The sinks are degenerated: each NMOS unit (now 4u/1u) sits over a 220 kOhm rhigh strip (0.55 V at
  2.5 uA), the sinks over 12.2 kOhm. With gm R about 6 a sink adds about 4kT/R, under half the
  4kT g gm of the former sinks; the strips now make 2.5 of the 7.8 nV/rtHz (5 MHz, fast_hot; a run
  with them noiseless).
  Every device on nb (the IB diode, the 2.5 uA copy into pb, the 40 uA output sink) is the same
  degenerated unit so that the ratios hold.
- The cascode bias no longer gives the sinks Vds = Vgs (0.93 V would leave the pair no room over
  the strips): a PMOS unit drives a cascode replica over a 360 kOhm rhigh (XRF), so f1/f2 sit at
  0.9 V, of which the strips take 0.55 V and the sinks keep 0.35 V (Vdsat 0.19 V). Both are rhigh
  at one current: f1 is 0.82 V at fast_hot, 0.99 V at slow_cold; the pair keeps 0.55-0.7 V of Vsd.
- The pair is 960u/0.5u (W/L 1920, same 480 um2 a side for flicker) at 37.5 uA a side (tail 30 units
  = 75 uA, was 60): gm 0.73 mS at tt, 0.86 mS at fast_hot (125 C). The current came from the
  cascode branches (12.5 uA to 7.5 uA, which also lowers the mirror's gm and the sinks' current);
  the total is 145 uA with IB (was 140, budget 150).
- Stability: the larger pair gm and the pair's drains on f1/f2 took the no-load phase margin to
  29 deg (fast_hot) at first. The cascodes became short and wide (4u/0.5u a unit, gm/Id about 14,
  pole above the UGF), Cc 36u x 36u to 46u x 46u, Rz rppd 10u to 14u long.
- Fewer large gates on nb (sinks 4u/1u units instead of 8u/2u) kept the turn-on near what it was.

**Figures** (2026-12-24; matrix and op-amp extracted in the TIA benches, the buffer schematic;
before: the buffer of commit ef1e491 in the same benches).

Block bench (`make block BENCH=vcmbuf CORNER=C` at tt, fast_hot and slow_cold), at 0 / 75 / 450 uA
of load:

| | before | after |
|---|---|---|
| iq with IB, tt | 139.6 uA | 144.9 uA |
| phase margin tt | 60 / 76 / 89 deg | 68 / 67 / 67 deg |
| phase margin fast_hot | 56 / 68 / 81 deg | 63 / 66 / 67 deg |
| phase margin slow_cold | 64 / 77 / 95 deg | 72 / 66 / 66 deg |
| UGF tt | 23 / 30 / 40 MHz | 31 / 56 / 86 MHz |
| rout tt, DC | 0.40 / 0.17 / 0.06 Ohm | 0.32 / 0.15 / 0.05 Ohm |
| rout tt, 1 MHz | 47 / 23 / 10 Ohm | 42 / 21 / 8.6 Ohm |
| rout tt, 10 MHz | 485 / 223 / 90 Ohm | 386 / 171 / 68 Ohm |
| vos tt | 0.004-0.057 mV | 0.011-0.057 mV |
| turn-on tt / fast_hot / slow_cold | 0.36 / 0.26 / 0.48 us | 0.45 / 0.30 / 0.63 us |
| overload recovery (1 %) tt / slow_cold | 0.057 / 0.076 us | 0.104 / 0.140 us |
| en 1 MHz / 5 MHz / 10 kHz, tt, 125 C | 13.2 / 13.3 / 26.9 nV/rtHz | 8.2 / 8.5 / 13.7 nV/rtHz |
| en 1 MHz, fast_hot / slow_cold | 12.3 / 14.1 nV/rtHz | 7.6 / 8.9 nV/rtHz |

Noise bench (`signoff sim signoff/alnorm.toml noise`, 125 C, codes 0 and 255):

| corner | noise2 before | noise2 after | vcmbuf part after (before) |
|---|---|---|---|
| fast_hot | 65.87 nA | 56.27 nA | 26.8 nA (43.2) |
| tt | 57.1 nA | 49.02 nA | 23.1 nA (37.2) |
| slow_cold | | 43.65 nA | |

Row noise (range 1) unchanged: 7.50 nA fast_hot, 7.00 nA tt. fast_hot's noise2 is now led by the
divider's resistors (30.0 nA) and the op-amp's pair (25.8 nA); the buffer is third.

TIA benches at tt (`signoff sim signoff/alnorm.toml BENCH --corner tt` for trim, loop, supply and
overload, before and after): every row met.

| row | before | after |
|---|---|---|
| zt2 | -0.068 % | -0.068 % |
| linear2 | 0.354 % | 0.353 % |
| range_switch | 0.378 us | 0.476 us (limit 2) |
| quiet2 | 0.0041 mV | 0.0083 mV (limit 1) |
| pm2 | 85.5-101.7 deg | 87.6-103.8 deg |
| pm_cpd | 64.9-104.8 deg | 64.9-106.2 deg |
| idd2 | 1.841 mA | 1.846 mA |
| overload_us (range 2 part) | 0.711 us (0.093) | 0.715 us (0.126) |

**Left.** The output resistance is still over the plan's 1 Ohm to 10 MHz (pending), though lower
than before. The resistor strips cost area: 57 units of 0.5u x 74u rhigh (about 2.1k um2) and Cc
grew to 2.1k um2; the block is not drawn yet. Turn-on and overload recovery are slower by about
0.1 us and range_switch by 0.1 us, all well inside their rows.
