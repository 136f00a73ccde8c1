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

**Not mended.** Nothing outside the op-amp reaches out1 or d1: the inputs sit at VCM with a tail
that carries no current, and a switch in series with the output would sit inside the loop. The
fix is inside the op-amp: a minimum NMOS parking out1 (and d1) at VSS in power-down, on a PD pin of
its own, and a PMOS parking its bias gate at VDDA; then re-drawn and re-extracted. The wake bench
prints ivcm_pd_ua (the VCM pin's current late in a dark power-down) so that the fix can be judged.
