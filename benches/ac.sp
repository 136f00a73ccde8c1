Alnorm ac: closed-loop transimpedance and its -3 dB bandwidth at code 0 and code 255
* Normal mode, dark; AC current of 1 A at the photodiode node; Zt(f) = v(VOUT).
* bw_mhz: the first frequency where |Zt| falls 3 dB below its value at 10 kHz; peaking_db: the
* highest |Zt| over its 10 kHz value. Printed for code 0 (highest R) and code 255 (lowest R).
.include benches/lib/normal_mode.spice
IPD IIN 0 dc 0 ac 1

.control
save VOUT
foreach c 0 255
  alter vcode dc = $c
  ac dec 40 10k 1G
  let zt = abs(v(VOUT))
  let z0 = zt[0]
  let zbw = z0 / sqrt(2)
  meas ac fbw when zt=zbw fall=1
  let bw_mhz = fbw / 1e6
  let peaking_db = 20 * log10(vecmax(zt) / z0)
  let zt_kohm = z0 / 1k
  echo "code = $c"
  echo "zt_kohm = $&zt_kohm"
  echo "bw_mhz = $&bw_mhz"
  echo "peaking_db = $&peaking_db"
end
.endc
.end
