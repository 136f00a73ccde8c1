Alnorm verify: the whole TIA finds and fuses its code, then the tester reads it back and verifies it on the comparator
* The IP: ip/alnorm_tia.spice, its leaf blocks supplied by the sign-off run. The logic alnorm_ctrl
* runs as its RTL in d_cosim (Icarus) with the bench-side fuse model (benches/cosim/ctrl_fuse.sv,
* compiled by `make cosim` to build/cosim/ctrl_fuse.vvp); misread7 and misread0 make the fuse read
* bit 7 or bit 0 the wrong way (the faulty parts).
* Timeline (us): the search as in benches/trim.sp, TEST and the 100 uA sink from 1 us, DONE at the
* clock edge of 32.5 us, the fuse blown then. At 32.7 us READ rises (TEST and the 100 uA held, the
* clock running): the fused code drives the matrix and CODE_OUT. Twelve VREF levels follow, each
* read over 0.2 us ending 20 ns before its end. A level that starts with a change lasts as long as
* VOUT takes to come within 0.2 mV of its settled value, plus the window, at the slowest of the
* five corners, rounded up (first runs at 0.8 / 2.0 / 2.5 us levels, doc/notes/verify-timeline.md):
* range 1 to 2 2.0 us (1.64 us at slow_cold), range 2 to 1 1.5 us (1.14), a code step 1.0 us
* (0.46); the others 0.5 us (the comparator decides within 70 ns of a 15 mV VREF step):
*   fused code, range 1  VREF = VCM + 1.0 V - 15 mV 32.7-33.2,  + 15 mV 33.2-33.7
*   fused code, range 2  RANGE up at 33.7:  VCM + 0.25 V - 15 mV 33.7-35.7,  + 15 mV 35.7-36.2
*   bit 7 misread, range 2  misread7 up at 36.2:  - 15 mV 36.2-37.2,  + 15 mV 37.2-37.7
*   bit 7 misread, range 1  RANGE down at 37.7:   - 15 mV 37.7-39.2,  + 15 mV 39.2-39.7
*   bit 0 misread, range 1  misread7 down, misread0 up at 39.7:  - 15 mV 39.7-40.7,  + 15 mV 40.7-41.2
*   bit 0 misread, range 2  RANGE up at 41.2:     - 15 mV 41.2-43.2,  + 15 mV 43.2-43.7
* The order puts one change (range or code) between cases, so each case costs one settling.
* The matrix and the op-amp run as their extracted netlists inside the top (signoff/alnorm.toml).
.include ip/alnorm_tia.spice
* 1 TOhm from every node to ground, as in benches/trim.sp (doc/notes/trim-timestep-rshunt.md): the
* search's and the read mode's edges stop runs on 'timestep too small' without it
.option rshunt=1e12

* supplies from the corner, 1 Ohm and 100 nF of decoupling each
VSA vdda_src 0 {vdd}
RSA vdda_src VDDA 1
CDA VDDA 0 100n
VSD vddd_src 0 {vddd}
RSD vddd_src VDDD 1
CDD VDDD 0 100n
* common-mode reference 1.0 V, 100 Ohm source, decoupled
VCMS vcm_src 0 1.0
RCM vcm_src VCM 100
CCM VCM 0 10n
* tester: VREF through 50 Ohm, 20 pF of cable and pad. VCM + 1.0 V during the search; then the
* verify levels VCM + 1.0 V -/+ 15 mV (range 1: +-1.5 % of 10 kOhm at 100 uA) and VCM + 0.25 V
* -/+ 15 mV (range 2: +-6 % of 2.5 kOhm), 50 ns ramps (the tester's DAC)
.param vw = 15m
VREFS vref_src 0 PWL(0 2.0 32.7u 2.0 32.75u {2.0 - vw} 33.2u {2.0 - vw} 33.25u {2.0 + vw}
+ 33.7u {2.0 + vw} 33.75u {1.25 - vw} 35.7u {1.25 - vw} 35.75u {1.25 + vw}
+ 36.2u {1.25 + vw} 36.25u {1.25 - vw} 37.2u {1.25 - vw} 37.25u {1.25 + vw}
+ 37.7u {1.25 + vw} 37.75u {2.0 - vw} 39.2u {2.0 - vw} 39.25u {2.0 + vw}
+ 39.7u {2.0 + vw} 39.75u {2.0 - vw} 40.7u {2.0 - vw} 40.75u {2.0 + vw}
+ 41.2u {2.0 + vw} 41.25u {1.25 - vw} 43.2u {1.25 - vw} 43.25u {1.25 + vw})
RREF vref_src VREF 50
CREF VREF 0 20p
* tester force: 100 uA sink at ITEST with 20 pF of probe and pad, on from 1 us to the end
ITST ITEST 0 PWL(0 0 1u 0 1.2u 100u)
CTST ITEST 0 20p
RTST ITEST 0 1G
* photodiode dark throughout, 2 pF
CPD IIN 0 2p
* next stage
CL VOUT 0 1p

* tester's clock (running throughout), TEST, READ and the logic's reset, VDDD level, 5 ns edges
* through 100 Ohm and 10 fF of route each (doc/notes/trim-timestep-at-test-edge.md)
VCLK clk_src 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK clk_src clk 100
CCLK clk 0 10f
VTST test_src 0 PWL(0 0 1u 0 1.005u {vddd})
RTE test_src TEST 100
CTE TEST 0 10f
VRD read_src 0 PWL(0 0 32.7u 0 32.705u {vddd})
RRD read_src READ 100
CRD READ 0 10f
VRST rst_src 0 PWL(0 0 0.3u 0 0.305u {vddd})
RRS rst_src rst_n 100
CRS rst_n 0 10f
* RANGE, VDDA-side level shifter's input, 5 ns edges through 100 Ohm and 10 fF of route
VRNG range_src 0 PWL(0 0 33.7u 0 33.705u {vddd} 37.7u {vddd} 37.705u 0 41.2u 0 41.205u {vddd})
RRG range_src RANGE 100
CRG RANGE 0 10f
* the faulty fuse reads (bench-side, into the fuse model only): bit 7 36.2-39.7 us, bit 0 from 39.7 us
VMR7 mr7 0 PWL(0 0 36.2u 0 36.205u {vddd} 39.7u {vddd} 39.705u 0)
VMR0 mr0 0 PWL(0 0 39.7u 0 39.705u {vddd})
* power-down low: the TIA runs
VPD PD 0 0

* the IP
XDUT IIN ITEST VOUT VCM VREF TEST RANGE PD D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia

* the logic: RTL in d_cosim; one threshold at VDDD/2 into it, 0.5 ns bridge edges, 1 kOhm of driver
* and 20 fF of route to the level shifters on each code line (as benches/trim.sp)
AIN [clk rst_n TEST READ CMP mr7 mr0] [dclk drst dtest dread dcmp dmr7 dmr0] adcb
.model adcb adc_bridge in_low={vddd/2} in_high={vddd/2}
ALOG [dclk drst dtest dread dcmp dmr7 dmr0] [ddone do7 do6 do5 do4 do3 do2 do1 do0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_fuse.vvp"]
AOUT [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [q7 q6 q5 q4 q3 q2 q1 q0] dacb
AMON [ddone do7 do6 do5 do4 do3 do2 do1 do0] [done co7 co6 co5 co4 co3 co2 co1 co0] dacb
.model dacb dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
RD7 q7 D7 1k
RD6 q6 D6 1k
RD5 q5 D5 1k
RD4 q4 D4 1k
RD3 q3 D3 1k
RD2 q2 D2 1k
RD1 q1 D1 1k
RD0 q0 D0 1k
CD7 D7 0 20f
CD6 D6 0 20f
CD5 D5 0 20f
CD4 D4 0 20f
CD3 D3 0 20f
CD2 D2 0 20f
CD1 D1 0 20f
CD0 D0 0 20f

.control
set wr_singlescale
set wr_vecnames
save VOUT VREF VCM VDDD CMP TEST READ RANGE mr7 mr0 done co7 co6 co5 co4 co3 co2 co1 co0 D7 D6 D5 D4 D3 D2 D1 D0
tran 5n 43.7u 0 20n
* the post script `python3 benches/measure.py verify` reads this table: the fused code from
* CODE_OUT after DONE, then in each of the twelve windows CMP against VOUT > VREF, each case's
* verdict against its Zt = (VOUT - VCM) / 100 uA, and CODE_OUT and D against the fused code with
* its misread applied
wrdata verify_wave.txt v(VCM) v(VDDD) v(done) v(co0) v(co1) v(co2) v(co3) v(co4) v(co5) v(co6) v(co7) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7) v(VOUT) v(VREF) v(CMP) v(TEST) v(READ) v(RANGE) v(mr7) v(mr0)
.endc
.end
