Alnorm supply: supply current in normal mode from a transient, dark and at 150 uA
* Normal mode at code 128 (mid range). VDDA and VDDD currents averaged over the last microsecond
* of each case, from a transient (an operating point may land on a wrong state: facts).
* idd_ma = I(VDDA) + I(VDDD) in mA, printed dark and at full scale (150 uA of photocurrent, which
* the output sources from VDDA). Then range 2 (the VCM buffer on), dark and at its full scale of
* 600 uA: idd2_dark_ma, idd2_ma.
.include benches/lib/normal_mode.spice
.param ifull = 150u
IPD IIN 0 PWL(0 0 10u 0 10.1u {ifull})

.control
save VDDA VDDD vsa#branch vsd#branch
alterparam code = 128
reset
tran 10n 20u 0 50n
meas tran ia0 avg i(vsa) from=9u to=10u
meas tran id0 avg i(vsd) from=9u to=10u
meas tran ia1 avg i(vsa) from=19u to=20u
meas tran id1 avg i(vsd) from=19u to=20u
let idd0 = -(ia0 + id0) * 1e3
let idd1 = -(ia1 + id1) * 1e3
let iddd_ua = -id0 * 1e6
echo "iin_ua = 0"
echo "idd_ma = $&idd0"
echo "iin_ua = 150"
echo "idd_ma = $&idd1"
echo "iddd_dark_ua = $&iddd_ua"
* range 2 at 600 uA
alterparam range_mode = 1
alterparam ifull = 600u
reset
tran 10n 20u 0 50n
meas tran ia0 avg i(vsa) from=9u to=10u
meas tran id0 avg i(vsd) from=9u to=10u
meas tran ia1 avg i(vsa) from=19u to=20u
meas tran id1 avg i(vsd) from=19u to=20u
let idd0 = -(ia0 + id0) * 1e3
let idd1 = -(ia1 + id1) * 1e3
echo "idd2_dark_ma = $&idd0"
echo "idd2_ma = $&idd1"
.endc
.end
