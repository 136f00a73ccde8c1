# power-down: the start-up pull-up's gates switched by PD

**Seen.** `signoff sim signoff/alnorm.toml wake --corner tt --samples 0` (2026-12-25, the tree of
commit ef123ad with the new benches/wake.sp, matrix and op-amp extracted, the bias schematic):
every case stopped on 'timestep too small' at 3.0058 us, 0.8 ns after PD's fall, "trouble with
node vdda_dec". A copy of the run's deck, run to 3.0065 us with every node saved, showed the
start-up leg's mid node su_a at -0.90 V and falling several volts a step, and the PSP inner nodes
of XMS1A and XMS1B at 6.6 V. With 2 fF added on su_a and su_b the run went through, but su_a went
to -17.6 V and su_b to -5.7 V before they came back.

**Cause.** The first cut opened the start-up's pull-up in power-down through the gates of its own
three 0.5u/40u PMOS (gates on PD). Off, their mid nodes su_a and su_b float between VDDA and su (held
at VSS); when PD falls, 3.3 V moves across 60 um2 of channel in a nanosecond, and the inversion
charge of the long channels is drawn from the floating mid nodes, which hold only their junctions.
The model has no limit there; a chip would lose some of that charge into forward-biased junctions
and start the bias late by an amount no bench could pin down.

**Fix, first try.** The stack's gates back on VSS, as before power-down existed, and a minimum
PMOS XMS1E (1u/0.45u, gate on PD) in series at the stack's top, between VDDA and XMS1A. At tt the
four cases ran through (wake_us 0.85 us, idd_pd 0.093 uA), but the same bench at fast_cold stopped on
'timestep too small' at 43.0051 us, "trouble with node xdut.xbias.su_a", and at slow_hot at
43.0074 us (range 2 lit): at the second wake-up, PD's fall after 20 us of power-down from the
running state. In that power-down the stack drains towards su (held at VSS) and its nodes sink to
about one threshold; when XMS1E closes, the top of the stack jumps to VDDA, XMS1A's long channel
inverts, and its charge again comes from the floating su_a. The first wake-up, from the operating
point, had found the stack in its DC state and passed.

**Fix.** The switch at the stack's foot, between XMS1C and su (ip/bias.spice, XMS1E su PD su_c). In
power-down the whole stack then sits at VDDA with its channels already inverted and no current in
it; when PD falls only the minimum switch's 0.45 um2 of channel moves, and su_c's few fF at VDDA
meet su, which is meant to rise at that moment anyway. At < 0.5 uA the switch drops a few mV.

**Run.** `signoff sim signoff/alnorm.toml wake --corner C --samples 0` at the five corners
(2026-12-25, the tree of commit dae0f3a with this fix; the bias schematic, matrix and op-amp
extracted): every case ran through. wake_us 0.84 us at tt, 0.72 slow_cold, 0.73 slow_hot, 0.98
fast_cold, 0.96 fast_hot (range 2 lit the longest everywhere); idd_pd 0.093, 0.067, 0.144, 0.075,
0.232 uA. The bias now starts the moment PD falls (su_c's charge at VDDA meets su), so range 1
wakes in 0.04-0.32 us, and S's dip while the op-amp comes up is 0.62 V above VSS at tt in range 1
lit, where the switch at the top had let it fall to -0.59 V.
