# opamp: the block benches did not run

Seen: benches/blocks/opamp_ol.sp stopped on its p2 measure (phase taken from v(out)/v(inn),
which starts at 180 deg, so the -135 deg level was never crossed) and wrote a file to /tmp;
benches/blocks/tia_loop.sp used rsh_rhigh and rsh_rsil, which no file defines.
Cause: the phase reference and the sheet-resistance parameters were never checked in a run.
Fix: opamp_ol.sp takes the phase of -v(out)/v(inn) (0 deg at DC), writes nothing, and also
prints swing (a second op-amp on IB2 clipping at 150 uA), noise and the excess lag at 35 MHz;
tia_loop.sp sizes its rhigh + rsil resistor from the tt sheet values and lets the corner move it,
as the matrix moves.
