Alnorm noise: input-referred current noise, 10 kHz to 10 MHz, dark, at code 0 and code 255, both ranges
* Normal mode, .noise from the photodiode current source to VOUT; the row holds it at 125 C at
* every corner. in_rms_na: the integrated input-referred noise (inoise_total) in nA rms.
* ngspice has no periodic noise analysis: this is the continuous-time circuit, which it is in
* normal mode (nothing switches). The deck also writes each code's integrated-noise plot, every
* source's own total included (noise_c0.raw, noise_c255.raw); the post script
* `python3 benches/measure.py noise` prints the parts: in_matrix_na (resistors and switches
* of the matrix), in_pair_na (the op-amp's input pair), in_opamp_rest_na, in_bias_na, in_other_na,
* which add in power to the total. noise_spec_c0.txt and noise_spec_c255.txt hold the input-referred
* density (A/rtHz) over frequency for the datasheet's curve. Then range 2 at the same codes
* (in2_rms_na; noise2_c*.raw, noise2_spec_c*.txt, state2_c*.txt), whose split adds in_divider_na
* (R_a, R_b and the divider's switches) and in_vcmbuf_na (the VCM buffer).
.include benches/lib/normal_mode.spice
IPD IIN 0 dc 0 ac 1

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
* range 1, then range 2: the same codes; range 2's figure is in2_rms_na, its files state2_*, noise2_*
foreach r 0 1
  alterparam range_mode = $r
  set st = state
  set nf = noise
  set in = in
  if $r = 1
    set st = state2
    set nf = noise2
    set in = in2
  end
  foreach c 0 255
    alterparam code = $c
    reset
    * the operating point the analysis linearises about: gates, VOUT and the summing node
    op
    set tab = {$st}_c{$c}.txt
    wrdata $tab v(xdut.g7) v(xdut.g7b) v(xdut.g6) v(xdut.g6b) v(xdut.g5) v(xdut.g5b) v(xdut.g4) v(xdut.g4b) v(xdut.g3) v(xdut.g3b) v(xdut.g2) v(xdut.g2b) v(xdut.g1) v(xdut.g1b) v(xdut.g0) v(xdut.g0b) v(xdut.ten) v(xdut.tenb) v(xdut.rg) v(xdut.rgb) v(VDDA) v(xdut.s) v(VCM) v(VOUT)
    noise v(VOUT) IPD dec 20 10k 10Meg 1
    * the integrated plot is the current one; the spectra are the plot before it
    let in_rms_na = inoise_total * 1e9
    echo "code = $c"
    echo "{$in}_rms_na = $&in_rms_na"
    set rawname = {$nf}_c{$c}.raw
    write $rawname
    setplot previous
    * the input-referred density over frequency, for the datasheet's curve
    set spname = {$nf}_spec_c{$c}.txt
    wrdata $spname inoise_spectrum
    * spectral density at 1 MHz: point 40 of the 20-a-decade grid from 10 kHz
    let in_1mhz_pa = inoise_spectrum[40] * 1e12
    let f_chk = frequency[40]
    echo "{$in}_1mhz_pa_rthz = $&in_1mhz_pa"
    echo "f_1mhz_check_hz = $&f_chk"
  end
end
.endc
.end
