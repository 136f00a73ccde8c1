Alnorm ac: closed-loop transimpedance and its -3 dB bandwidth at code 0 and code 255
* Normal mode, dark; AC current of 1 A at the photodiode node; Zt(f) = v(VOUT).
* bw_mhz: the first frequency where |Zt| falls 3 dB below its value at 10 kHz; peaking_db: the
* highest |Zt| over its 10 kHz value. Printed for code 0 (highest R) and code 255 (lowest R).
* The deck writes Zt(f) of each code (ac_c0.txt, ac_c255.txt); the post script
* `python3 benches/measure.py ac` prints code, zt_kohm, bw_mhz and peaking_db.
* Extracted rows (S2 of doc/design_review.rst): once the matrix and the op-amp are drawn, this bench runs
* with their extracted netlists inside the top (their layout keys in signoff/alnorm.toml); until
* then its figures are the schematic's, and signoff/pending lists the rows as not extracted.
.include benches/lib/normal_mode.spice
IPD IIN 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save VOUT
foreach c 0 255
  alter vcode dc = $c
  ac dec 40 10k 1G
  let zt = v(VOUT)
  set tab = ac_c{$c}.txt
  wrdata $tab zt
end
.endc
.end
