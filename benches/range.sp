Alnorm range: transimpedance at every code, 0 and 100 uA, with the virtual-ground guard (R2)
* Normal mode, DC sweeps of the code 0..255, dark and at 100 uA. R(k) = (VOUT(100 uA) - VOUT(0)) / 100 uA.
* Guard: at every code and both currents the summing node must stay within 2 mV of VCM and VOUT
* below VDDA - 0.25 V; if any code clips (op-amp out of its range) the step figure is not printed
* (a missing figure fails its row), and clipped_codes says how many codes clipped.
* cover_low_pct = (1 - 10k / R(0)) * 100; cover_high_pct = (10k / R(255) - 1) * 100;
* step_max_pct = max |R(k+1) - R(k)| / R(k) * 100 over k = 0..254.
.include benches/lib/normal_mode.spice
IPD IIN 0 0

.control
save VOUT IIN VCM VDDA
alter ipd dc = 0
dc vcode 0 255 1
let v0 = v(VOUT)
let vg0 = v(IIN) - v(VCM)
alter ipd dc = 100u
dc vcode 0 255 1
let v1 = v(VOUT)
let vg1 = v(IIN) - v(VCM)
let rk = (v1 - dc1.v0) / 100u
let vtop = v(VDDA)[0] - 0.25
let clip = (abs(vg1) gt 2m) + (abs(dc1.vg0) gt 2m) + (v1 gt vtop)
let clipped_codes = mean(clip gt 0) * length(clip)
let r0 = rk[0]
let r255 = rk[255]
let cover_low_pct = (1 - 10k / r0) * 100
let cover_high_pct = (10k / r255 - 1) * 100
let steps = abs(rk[1,255] - rk[0,254]) / rk[0,254] * 100
let step_max_pct = vecmax(steps)
* the code whose R is the lowest still above 10 kOhm: where the search should land (R8)
let above = rk gt 10k
let code_10k = mean(above) * length(above) - 1
let r0_kohm = r0 / 1k
let r255_kohm = r255 / 1k
echo "r0_kohm = $&r0_kohm"
echo "r255_kohm = $&r255_kohm"
echo "cover_low_pct = $&cover_low_pct"
echo "cover_high_pct = $&cover_high_pct"
echo "code_10k = $&code_10k"
echo "clipped_codes = $&clipped_codes"
if clipped_codes = 0
  echo "step_max_pct = $&step_max_pct"
end
.endc
.end
