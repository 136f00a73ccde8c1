* Alnorm bench counter: D7..D0 count through 0..255, code k in [k T, (k+1) T), T = tcode
* (the including deck's .param), 1 ns edges through 1 kOhm, a logic output
* bit k rises at 2^k T and toggles every 2^k T
VD0 d0_src 0 PULSE(0 {vddd} {1*tcode} 1n 1n {1*tcode - 1n} {2*tcode})
VD1 d1_src 0 PULSE(0 {vddd} {2*tcode} 1n 1n {2*tcode - 1n} {4*tcode})
VD2 d2_src 0 PULSE(0 {vddd} {4*tcode} 1n 1n {4*tcode - 1n} {8*tcode})
VD3 d3_src 0 PULSE(0 {vddd} {8*tcode} 1n 1n {8*tcode - 1n} {16*tcode})
VD4 d4_src 0 PULSE(0 {vddd} {16*tcode} 1n 1n {16*tcode - 1n} {32*tcode})
VD5 d5_src 0 PULSE(0 {vddd} {32*tcode} 1n 1n {32*tcode - 1n} {64*tcode})
VD6 d6_src 0 PULSE(0 {vddd} {64*tcode} 1n 1n {64*tcode - 1n} {128*tcode})
VD7 d7_src 0 PULSE(0 {vddd} {128*tcode} 1n 1n {128*tcode - 1n} {256*tcode})
RD7 d7_src D7 1k
RD6 d6_src D6 1k
RD5 d5_src D5 1k
RD4 d4_src D4 1k
RD3 d3_src D3 1k
RD2 d2_src D2 1k
RD1 d1_src D1 1k
RD0 d0_src D0 1k
