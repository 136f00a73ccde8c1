Alnorm loop: loop gain and phase margin of the TIA at code 0 and code 255 (double injection)
* Normal mode, dark. The loop is broken at the op-amp's output by the top's 0 V probe VPRB (a wire
* in every other run). Middlebrook's double injection, as in Tian's method: run 1 puts 1 V AC in
* series (the probe), run 2 injects 1 A AC into VOUT with the probe at 0.
*   Tv = -v(y) / v(x)                  y = op-amp output (xdut.voa), x = VOUT
*   Ti = -I(probe) / (1 + I(probe))    I(probe): current from the op-amp into VOUT
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)
* pm_deg = 180 + phase(T) where |T| = 1; ugf_mhz that frequency; a0_db = |T| at 10 kHz.
.include benches/lib/normal_mode.spice
IPD IIN 0 0
IINJ 0 VOUT dc 0 ac 0

.control
save VOUT xdut.voa v.xdut.vprb#branch
foreach c 0 255
  alter vcode dc = $c
  alter @v.xdut.vprb[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 2G
  let tv = -v(xdut.voa) / v(VOUT)
  set pv = $curplot
  alter @v.xdut.vprb[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 2G
  let ip = i(v.xdut.vprb)
  let ti = -ip / (1 + ip)
  let tvv = {$pv}.tv
  let t = (tvv * ti - 1) / (tvv + ti + 2)
  let tmag = abs(t)
  let tph = 180 / pi * cph(t)
  meas ac f_ugf when tmag=1 fall=1
  meas ac ph_ugf find tph at=f_ugf
  let pm_deg = 180 + ph_ugf
  let ugf_mhz = f_ugf / 1e6
  let a0_db = 20 * log10(tmag[0])
  echo "code = $c"
  echo "a0_db = $&a0_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
