Alnorm overload: recovery after ten times full scale for 1 us, range 1 and range 2, and the input nodes' excursion
* Normal mode at code 162 (the code the on-chip search fuses at tt: Zt 10 kOhm in range 1, 2.5 kOhm
* in range 2). The photodiode draws 10 uA; from 4 us it draws ten times full scale for 1 us
* (1.5 mA in range 1, 6 mA in range 2; 10 ns edges, a light pulse), then 10 uA again to 14 us.
* Each range is one transient of its own (range_mode 0, then 1); each writes its table
* overload_r0.txt, overload_r1.txt, which the post script `python3 benches/measure.py overload` reads:
* overload_us = time from the end of the overload (5 us, the light starts to fall) until VOUT stays
* within 10 mV of its settled value (VOUT averaged over 13-14 us, at 10 uA), printed once a range
* after range = 1 or 2; the summing node S's and the photodiode node IIN's lowest and highest value
* during the overload and its recovery (4-14 us), in mV from VCM; and the lowest and highest
* voltage of each node with a junction that forward-biases in the overload (below VSS or above VDDA).
* The matrix and the op-amp run as their extracted netlists inside the top (signoff/alnorm.toml).
.include benches/lib/normal_mode.spice
* ten times full scale: 150 uA in range 1, 600 uA in range 2
.param iovl = {1.5m * (1 + 3 * range_mode)}
IPD IIN 0 PWL(0 10u 4u 10u 4.01u {iovl} 5u {iovl} 5.01u 10u)

* the nodes read: VOUT, the references, S and IIN, and each node with a junction that forward-biases
* (doc/notes/overload-junctions.md has their figures at tt): below VSS, the pad
* ITEST and the test switch's ITS (XMTN's n+), the divider's TG nodes ra_t, rb_t (XMNA1-3, XMNC) and
* its range 2 capacitor switch cs2 (XMCS), the matrix's TG node tg0 (XMN0; S itself carries the
* matrix's, TG_b's and TG_c's n+); above VDDA, the VCM buffer's out1 (XMOFO's and XMP2's p+) in range 1
.control
set wr_singlescale
set wr_vecnames
save VOUT VCM VDDA IIN xdut.s ITEST xdut.its xdut.xdiv.ra_t xdut.xdiv.rb_t xdut.xdiv.cs2 xdut.xmat.tg0 xdut.xbuf.out1 @ipd[current]
alterparam code = 162
foreach r 0 1
  alterparam range_mode = $r
  reset
  tran 2n 14u 0 5n
  set tab = overload_r{$r}.txt
  wrdata $tab v(VOUT) v(VCM) v(VDDA) v(IIN) v(xdut.s) v(ITEST) v(xdut.its) v(xdut.xdiv.ra_t) v(xdut.xdiv.rb_t) v(xdut.xdiv.cs2) v(xdut.xmat.tg0) v(xdut.xbuf.out1) @ipd[current]
end
.endc
.end
