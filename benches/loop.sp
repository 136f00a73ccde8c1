Alnorm loop: loop gain and phase margin of the TIA at code 0 and code 255, both ranges (double injection)
* Normal mode, dark. The loop is broken at the op-amp's output by the top's 0 V probe VPRB (a wire
* in every other run). Middlebrook's double injection, as in Tian's method: run 1 puts 1 V AC in
* series (the probe), run 2 injects 1 A AC into VOUT with the probe at 0.
*   Tv = -v(y) / v(x)                  y = op-amp output (xdut.voa), x = VOUT
*   Ti = -I(probe) / (1 + I(probe))    I(probe): current from the op-amp into VOUT
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)
* pm_deg = 180 + phase(T) where |T| = 1; ugf_mhz that frequency; a0_db = |T| at 10 kHz.
* The deck writes Tv and I(probe) of each case (loop_r*_*f_c*_*, loop_t_2000f_c128_*); the post script
* `python3 benches/measure.py loop` combines them and prints the figures: pm_deg, ugf_mhz, a0_db in
* range 1 with 2 pF on IIN; pm2_deg, ugf2_mhz in range 2 with 2 pF; pm_cpd_deg with 0.5 and 2.5 pF
* in each range (the datasheet's range of photodiodes), each at code 0 and code 255.
* Then the test-mode loop: TEST high, the ITEST switch closed, the tester's 100 uA sink with
* its 20 pF (1 pF pad of the bench environment + 19 pF) at ITEST, comparator on, code 128 (the MSB
* trial): printed as pm_test_deg, ugf_test_mhz.
.include benches/lib/normal_mode.spice
IPD IIN 0 0
IINJ 0 VOUT dc 0 ac 0
ITSX ITEST 0 dc 0
CTSX ITEST 0 19p

.control
set wr_singlescale
set wr_vecnames
save VDDD xdut.voa v.xdut.vprb#branch xdut.g7 xdut.g7b xdut.g6 xdut.g6b xdut.g5 xdut.g5b xdut.g4 xdut.g4b xdut.g3 xdut.g3b xdut.g2 xdut.g2b xdut.g1 xdut.g1b xdut.g0 xdut.g0b xdut.ten xdut.tenb xdut.rg xdut.rgb VDDA xdut.s VCM VOUT
* mode 0: range 1, mode 1: range 2, each with 0.5, 2 and 2.5 pF of photodiode (the datasheet's range)
* at codes 0 and 255; mode 2: test mode, range 1, 2 pF, code 128, the tester's 100 uA sink at
* ITEST. Stems loop_r{mode}_{cpd in fF}f_c{code}, test mode loop_t_2000f_c128.
foreach m 0 1 2
  set cfs = ( 500 2000 2500 )
  set codes = ( 0 255 )
  set pre = loop_r{$m}
  if $m = 2
    set cfs = ( 2000 )
    set codes = ( 128 )
    set pre = loop_t
    alterparam range_mode = 0
    alterparam test_mode = 1
  else
    alterparam range_mode = $m
  end
  foreach cf $cfs
    alterparam cpd = {$cf}f
    foreach c $codes
      alterparam code = $c
      set stem = {$pre}_{$cf}f_c{$c}
      reset
      if $m = 2
        alter itsx dc = 100u
      end
      * the operating point the analysis linearises about: gates, VOUT and the summing node
      op
      set tab = {$stem}_state.txt
      wrdata $tab v(xdut.g7) v(xdut.g7b) v(xdut.g6) v(xdut.g6b) v(xdut.g5) v(xdut.g5b) v(xdut.g4) v(xdut.g4b) v(xdut.g3) v(xdut.g3b) v(xdut.g2) v(xdut.g2b) v(xdut.g1) v(xdut.g1b) v(xdut.g0) v(xdut.g0b) v(xdut.ten) v(xdut.tenb) v(xdut.rg) v(xdut.rgb) v(VDDA) v(xdut.s) v(VCM) v(VOUT)
      alter @v.xdut.vprb[acmag] = 1
      alter @iinj[acmag] = 0
      ac dec 40 10k 2G
      let tv = -v(xdut.voa) / v(VOUT)
      set tab = {$stem}_v.txt
      wrdata $tab tv
      alter @v.xdut.vprb[acmag] = 0
      alter @iinj[acmag] = 1
      ac dec 40 10k 2G
      let ip = i(v.xdut.vprb)
      set tab = {$stem}_i.txt
      wrdata $tab ip
    end
  end
end
.endc
.end
