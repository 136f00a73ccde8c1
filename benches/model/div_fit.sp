model div_fit: range 2's current divider alone, its parts and its ratio over temperature, for the real-number model
* supply from the corner through 1 Ohm
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* range 2 as the level shifter drives it: RG at VDDA, RGB at 0, through 1 kOhm (no gate current at DC)
VRG rg_src 0 {vdd}
RRG rg_src rg 1k
VRGB rgb_src 0 0
RRGB rgb_src rgb 1k
* both ends held at VCM: VCMB by the VCM buffer, S by the op-amp's loop (its virtual ground). Each
* source's current is its branch's share: VS's the quarter that reaches S
VB vcmb 0 1.0
VS s 0 1.0
* the photocurrent drawn out of P, 100 uA as the tester's (25 uA reaches S, as in test mode / 4)
IPD p 0 100u
XDUT p s vcmb rg rgb vdda 0 divider
.control
* every node of both legs at each temperature (each a fresh operating point), with both currents
foreach t -40 -20 0 20 27 42.5 60 80 100 125
  option temp=$t
  op
  echo "case t$t"
  print v(p) v(xdut.ra1_2) v(xdut.ra_m) v(xdut.ra2_2) v(xdut.ra_t) v(vcmb) i(vb)
  print v(xdut.rb1_2) v(xdut.rb_1) v(xdut.rb2_2) v(xdut.rb_2) v(xdut.rb3_2) v(xdut.rb_3)
  print v(xdut.rb4_2) v(xdut.rb_4) v(xdut.rb5_2) v(xdut.rb_5) v(xdut.rb6_2) v(xdut.rb_t) v(s) i(vs)
end
.endc
.end
