# startup: what counts as settled

**Seen.** First cut of benches/startup.sp took "settled" as the IP's VDDA current within 5 % of
its value at the conducting operating point, with a 0.5 mA floor. The whole run
(`signoff run signoff/alnorm.toml`, schematic) printed settle_us = 17.7 us at slow_cold and
21.6 us at fast_cold for the 1 ms ramp, against 10 us; the bias itself had started well before.

**Cause.** settle_us counts from VDDA reaching 90 % (0.9 ms into a 1 ms ramp); the op-amp's and
comparator's currents follow VDDA through their output conductance, so the total current reached
its final value only when the ramp ended, 100 us later. The figure measured the supply ramp, not
the bias. A total-current criterion also hides a dead IB2 (the comparator's share is about 7 % of
the total).

**Fix.** The top has a 0 V probe on each bias output (VIB1, VIB2, wires). Settled now means each
of IB1 and IB2 within 5 % of its own current at the conducting operating point of the corner, and
that current must be at least 5 uA, else the bias is dead and every case prints the run's length
(a failing figure). After it: settle_us at most 0.14 us at slow_cold and fast_cold (all three
cases). With the start-up injector removed (tests/faults/no_startup.patch) the forced case stays
at zero current and prints 20 us, the run's length.

**Seen later.** The whole CI run (clean clone): the planted fault no_startup gave no failing
figure at fast_cold but a crash ('timestep too small' at 437 us of the 1 ms ramp), which is no
catch. **Fix.** That ramp runs with a 0.1 us largest step (was 1 us); with the fault the forced case
then prints 20 us at tt, slow_hot and fast_cold and 12.5 us at fast_hot (sim, schematic; the bias
starts by itself at slow_cold), and without it every case stays at most 0.15 us.
