# opamp: loop phase margin 38.5-58.7 deg at code 255 against the 55 deg row

Seen: loop.sp (schematic), pm_deg at code 0 / code 255: tt 58.7 / 44.8, fast_hot 52.5 / 38.5,
with the first op-amp (GBW 85 MHz with the TIA's load, opamp_ol.sp tt) and Cf 0.9 pF.
Cause: at code 255 the loop crosses over at 22 MHz, where the feedback factor's pole-zero pair
(R(Cf + Cin) and R Cf) still lags by about 30 deg, and the op-amp lagged 10-14 deg more (p2 near
250 MHz; its rppd nulling resistor, 300 Ohm, put the zero at 360 MHz, above p2). The summing node
also carried 1.1 pF of input-pair gate (400u/1u), which lowers the feedback factor.
Fix: the nulling resistor became a lead resistor, rppd 2u x 10u (~1.4 kOhm): its zero (~50 MHz)
makes the op-amp lead by 6-14 deg at 35 MHz; input pair L 1u -> 0.7u (Cgg 0.77 pF); tail 250 ->
407 uA (gm1 2.2 mS). Cf stays 0.9 pF. loop.sp now 61.9 deg worst (fast_hot, code 255), ac.sp
12.4 MHz worst (slow_cold, code 0), schematic. The op-amp alone is no longer unity-gain stable
(opamp_ol.sp pm_unity_deg 19-37 deg); the TIA's feedback factor never exceeds about 0.3.
