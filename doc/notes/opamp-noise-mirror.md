# opamp: en 8.8 nV/rtHz and a 710 kHz flicker corner against 6 nV/rtHz and 500 kHz

Seen: opamp_ol.sp tt (schematic), first op-amp: en 8.8 nV/rtHz at 1 MHz, 7.1 at 5 MHz,
flicker corner 713 kHz, already at 27 C.
Cause: the NMOS mirror (4 x 10u/0.5u a side) ran at gm4 = 1.43 mS, as high as the pair's gm1
(1.49 mS), so it doubled the input pair's white noise and added its small-area flicker.
Fix: mirror 10 x 10u/2u a side (gm4 = 0.6 gm1, 200 um2), pair 204 uA a side (gm1 2.2 mS).
Now en at 1 MHz 5.0 nV/rtHz tt, 5.7 fast_hot, 6.5 slow_hot (125 C), flicker corner 94-120 kHz
(opamp_ol.sp, schematic). Still open: slow_hot is 0.46 nV/rtHz over the 6 nV/rtHz budget; the
noise row holds (noise.sp 7.5 nA fast_hot, 6.6 nA slow_hot, 125 C, against 10 nA).
