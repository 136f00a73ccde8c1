# opamp: A0 61.7 dB against the 70 dB budget

Seen: opamp_ol.sp tt (schematic), first op-amp: a0_db = 61.7 with the 7.75 kOhm TIA load; the
TIA's loop gain at 10 kHz 65.8 dB (loop.sp tt).
Cause: every NMOS was L = 0.5 um: the mirror XM4 (gds 30 uS against gm1 1.5 mS, first stage 33 dB)
and the driver XM6 (gds 175 uS, more than the load's 129 uS).
Fix: mirror 10 x 10u/2u a side (gds 8 uS), driver 16 x 10u/0.7u (gds 90 uS), its count set so
that its Vgs at 836 uA equals the mirror's diode voltage (systematic offset within +-0.09 mV at
five corners). opamp_ol.sp a0_db now 70.4-73.7 dB over the five corners, schematic.
