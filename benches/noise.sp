Alnorm noise: input-referred current noise, 10 kHz to 10 MHz, dark, at code 0 and code 255
* Normal mode, .noise from the photodiode current source to VOUT; the row holds it at 125 C at
* every corner. in_rms_na: the integrated input-referred noise (inoise_total) in nA rms.
* ngspice has no periodic noise analysis: this is the continuous-time circuit, which it is in
* normal mode (nothing switches).
.include benches/lib/normal_mode.spice
IPD IIN 0 dc 0 ac 1

.control
foreach c 0 255
  alter vcode dc = $c
  noise v(VOUT) IPD dec 20 10k 10Meg
  * the integrated plot is the current one; the spectra are the plot before it
  let in_rms_na = inoise_total * 1e9
  echo "code = $c"
  echo "in_rms_na = $&in_rms_na"
  setplot previous
  * spectral density at 1 MHz: point 40 of the 20-a-decade grid from 10 kHz
  let in_1mhz_pa = inoise_spectrum[40] * 1e12
  let f_chk = frequency[40]
  echo "in_1mhz_pa_rthz = $&in_1mhz_pa"
  echo "f_1mhz_check_hz = $&f_chk"
end
.endc
.end
