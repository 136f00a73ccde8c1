# power-down: the op-amp's output stage still sinks from the VCM pin

**Seen.** The wake bench (benches/wake.sp) at the five corners (2026-12-25, the tree of commit
3a14d7f, bias schematic, matrix and op-amp extracted), read from its tables: in the dark cases the
VCM pin fed the IP 27-35 uA averaged over 38-43 us, the last 5 us of a 20 us power-down entered
from the running state, and VOUT sat 16-52 mV below VCM. From the operating point with PD high
(an endless power-down) the same pin fed 0.00-0.05 uA, except at slow_cold in range 1, where the
operating point itself landed on a state with 144 uA and VOUT 124 mV low. idd_pd does not see it:
the VCM reference is outside VDDA and VDDD. A run of the fast_hot deck to 43 us with the op-amp's
inner nodes saved: its first-stage output out1 at 0.48 V at 42 us, its PMOS bias gate at 3.548 V
of 3.6 V and still rising, and 28 uA into the op-amp's output (its 0 V probe VPRB).

**Cause.** The op-amp (ip/opamp.spice, a drawn block) has no power-down of its own; its IB pin at
VSS stops its bias, but out1, the gate of the output sink XM6 (16 x 10u/0.7u), has nothing that
holds it. Running, out1 is at 0.89 V; in power-down it is discharged only by the mirror XM4, whose
gate d1 sinks on the diode XM3 by that diode's own falling subthreshold current, so out1 falls
about logarithmically in time and XM6's current decays like 1/t. VOUT is parked at VCM by XMPO and
by the matrix from S, so XM6 draws its current from the VCM pin. The VDDA tail of idd_pd (0.07 to
0.23 uA late in the window, 0.0001 to 0.14 uA at the operating point) has the same form: the
op-amp's PMOS bias gate creeps up to VDDA on its diode's subthreshold current.

**Why inside the op-amp.** Nothing outside the op-amp reaches out1 or d1: the inputs sit at VCM
with a tail that carries no current, and a switch in series with the output would sit inside the
loop.

**Fix.** The op-amp has PD and PDB pins (port order INP INN OUT IB PD PDB VDDA VSS; the top's XOA
takes PDH and PDHB) and three minimum switches (ip/opamp.spice), w 0.3u (a contact's active) at the
kit's least l: XMPD1 (out1 to VSS, nmos 0.45u, gate PD) turns XM6 off; XMPD2 (d1 to VSS) turns the
mirror XM3/XM4 off, so out1's switch holds no current; XMPU (pgate to VDDA, pmos 0.4u, gate PDB)
turns XM5, XM7 and XMB3 off at once instead of letting the gate creep. Drawn in layout/opamp.py:
XMPD2 and XMPD1 in row B's gap under the d1 and out1 Metal3 verticals, PD on Metal3 at the bottom
beside IB; XMPU in the upper PMOS row's gap between XM5 and XM7, its drain on the pgate strap, PDB on
Metal3 at the top. The bounding box stays 113.87 x 70.5 um.

**Normal mode.** Off at fast_hot (schematic op of the op-amp with the bias block and a 7.75 kOhm
load, 2026-12-25): 47 pA through XMPD1 and XMPD2 against 294 uA in each input device, 0.13 nA
through XMPU; XMPD1's drain adds 0.2 fF (junction 0.09 fF, overlap 0.11 fF) to out1's 0.30 pF.
`signoff run signoff/opamp.toml` (tree of commit 3230591, extracted): SIGNOFF PASS, gbw 128.038 MHz
(fast_hot, 128.04 before), gbw_tt 136.435 MHz (136.437), a0 70.1903 dB (70.1903), lu_b 12.0 um,
mirror_swap caught by LVS. `signoff sim signoff/alnorm.toml trim --corner tt` and `loop` (tree of
commit 7d65cd7, matrix and op-amp extracted, the rest schematic): code 162, zt_err_pct 0.133,
zt2_err_pct -0.072 as before; pm_deg 68.649 to 82.38 (68.660 to 82.39 on commit 15ad109).

**Runs.** `signoff sim signoff/alnorm.toml wake --corner C --samples 0` (2026-12-25, tree of commit
7d65cd7, matrix and op-amp extracted, the rest schematic), the worst of the four cases:

| corner | ivcm_pd_ua | idd_pd_ua | wake_us | pd_switch_ohm | pd_s_min_v | pd_iin_min_v |
|---|---|---|---|---|---|---|
| tt | 0.0021 | 0.00033 | 0.84 | 98.3 | 0.865 | 0.533 |
| slow_cold | 0.0015 | 0.00017 | 0.73 | 97.7 | 0.836 | 0.435 |
| slow_hot | -0.0082 | 0.020 | 0.73 | 179.6 | 0.828 | 0.431 |
| fast_cold | 0.0015 | 0.00074 | 0.98 | 62.8 | 0.894 | 0.629 |
| fast_hot | -0.057 | 0.129 | 0.96 | 112.4 | 0.874 | 0.610 |

The VCM pin's current late in a dark power-down fell from 27-35 uA (144 uA at slow_cold range 1
from the operating point) to a few nA; at the hot corners it is negative (the pin takes XM7's
off-state leakage from VDDA), at most 57 nA. The signoff row ivcm_pd (at most 1 uA) holds at every
corner, as do idd_pd, wake_us, pd_switch, pd_s_min and pd_iin_min. idd_pd and ivcm_pd are now far
below a microamp, so the wake bench names both as printed in uA (as_printed).
