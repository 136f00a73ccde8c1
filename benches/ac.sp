Alnorm ac: closed-loop transimpedance and its -3 dB bandwidth at code 0 and code 255, both ranges
* Normal mode, dark; AC current of 1 A at the photodiode node; Zt(f) = v(VOUT).
* bw_mhz: the first frequency where |Zt| falls 3 dB below its value at 10 kHz; peaking_db: the
* highest |Zt| over its 10 kHz value. Printed for code 0 (highest R) and code 255 (lowest R).
* The deck writes Zt(f) of each code (ac_c0.txt, ac_c255.txt) and the operating point it
* linearises about (state_c0.txt, state_c255.txt); the post script `python3 benches/measure.py ac`
* checks that state and prints code, zt_kohm, bw_mhz and peaking_db.
* Then range 2 (RANGE high) at the same codes: ac2_c*.txt, state2_c*.txt; printed as zt2_kohm,
* bw2_mhz, peaking2_db.
* The matrix and the op-amp run as their extracted netlists inside the top (signoff/alnorm.toml).
.include benches/lib/normal_mode.spice
IPD IIN 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save xdut.g7 xdut.g7b xdut.g6 xdut.g6b xdut.g5 xdut.g5b xdut.g4 xdut.g4b xdut.g3 xdut.g3b xdut.g2 xdut.g2b xdut.g1 xdut.g1b xdut.g0 xdut.g0b xdut.ten xdut.tenb xdut.rg xdut.rgb VDDA xdut.s VCM VOUT
* range 1, then range 2: the same codes, range 2's tables named state2_*, ac2_*
foreach r 0 1
  alterparam range_mode = $r
  set st = state
  set zf = ac
  if $r = 1
    set st = state2
    set zf = ac2
  end
  foreach c 0 255
    alterparam code = $c
    reset
    * the operating point the analysis linearises about: gates, VOUT and the summing node
    op
    set tab = {$st}_c{$c}.txt
    wrdata $tab v(xdut.g7) v(xdut.g7b) v(xdut.g6) v(xdut.g6b) v(xdut.g5) v(xdut.g5b) v(xdut.g4) v(xdut.g4b) v(xdut.g3) v(xdut.g3b) v(xdut.g2) v(xdut.g2b) v(xdut.g1) v(xdut.g1b) v(xdut.g0) v(xdut.g0b) v(xdut.ten) v(xdut.tenb) v(xdut.rg) v(xdut.rgb) v(VDDA) v(xdut.s) v(VCM) v(VOUT)
    ac dec 40 10k 1G
    let zt = v(VOUT)
    set tab = {$zf}_c{$c}.txt
    wrdata $tab zt
  end
end
.endc
.end
