Alnorm trim: the whole TIA finds its own code in test mode, then Zt in normal mode (chord 0 to 100 uA)
* The IP: ip/alnorm_tia.spice, its leaf blocks supplied by the sign-off run. The logic alnorm_ctrl
* runs as its RTL in d_cosim (Icarus), with a bench-side fuse model (benches/cosim/ctrl_fuse.sv,
* compiled by `make cosim` to build/cosim/ctrl_fuse.vvp).
* Timeline: TEST rises at 1 us; 8 waiting clocks and 24 search clocks at 1 MHz; DONE about 33 us;
* the fuse takes CODE_OUT at DONE. At 35 us the tester lets go: TEST low, its 100 uA sink off,
* clock stopped low; rst_n falls at 36 us and stays low, as in the field at power-on.
* Normal mode: photodiode dark to 39 us, then 100 uA; Zt = (VOUT(100 uA) - VOUT(0)) / 100 uA.
* Then the same chord with the clock running again and rst_n high (normal mode must not
* depend on them): clock and rst_n back at 46 us, lit 47-48 us, dark again from 49 us, 51-52 us.
* Range 2 at the same fused code: 100 uA from 52 us; RANGE rises at 54 us (VOUT at 56.5-57 us);
* dark from 57 us (58.5-59 us); 600 uA from 59 us (60.5-61 us); 100 uA from 61 us; RANGE falls
* at 63 us, back to range 1 at 100 uA (65.5-66 us).
* The matrix and the op-amp run as their extracted netlists inside the top (signoff/alnorm.toml).
.include ip/alnorm_tia.spice
* 1 TOhm from every node to ground (1 pA at 1 V, as a simulator's gmin): the search's edges stopped
* runs on 'timestep too small' at whichever node the last added fF made stiffest
* (doc/notes/trim-timestep-rshunt.md). Here only: the startup bench needs the bias's zero-current
* state exactly, and 1 pA on every node lets a bias without its start-up leave it.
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
* tester: VREF = VCM + 1.0 V through 50 Ohm, 20 pF of cable and pad
* vref_ofs: an offset of the tester's reference, 0 here; the trim_vref bench sets it
.param vref_ofs = 0
VREFS vref_src 0 {2.0 + vref_ofs}
RREF vref_src VREF 50
CREF VREF 0 20p
* tester force: 100 uA sink at ITEST with 20 pF of probe and pad; 1 GOhm when idle
ITST ITEST 0 PWL(0 0 1u 0 1.2u 100u 35u 100u 35.2u 0)
CTST ITEST 0 20p
RTST ITEST 0 1G
* photodiode: current drawn out of IIN, 2 pF; dark during the search
IPD IIN 0 PWL(0 0 39u 0 39.05u 100u 49u 100u 49.05u 0 52u 0 52.05u 100u 57u 100u 57.05u 0
+ 59u 0 59.05u 600u 61u 600u 61.05u 100u)
CPD IIN 0 2p
* next stage
CL VOUT 0 1p

* tester's clock, TEST and the logic's reset, VDDD level, 5 ns edges through 100 Ohm and 10 fF of
* route each (doc/notes/trim-timestep-at-test-edge.md)
VCLKF clk_free 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
BCLK clk_src 0 V = (time < 35u || time > 46u) ? v(clk_free) : 0
RCLK clk_src clk 100
CCLK clk 0 10f
VTST test_src 0 PWL(0 0 1u 0 1.005u {vddd} 35u {vddd} 35.005u 0)
RTE test_src TEST 100
CTE TEST 0 10f
VRST rst_src 0 PWL(0 0 0.3u 0 0.305u {vddd} 36u {vddd} 36.005u 0 46u 0 46.005u {vddd})
RRS rst_src rst_n 100
CRS rst_n 0 10f
* RANGE from the receiver's logic, VDDD level, 5 ns edges through 100 Ohm and 10 fF of route
VRNG range_src 0 PWL(0 0 54u 0 54.005u {vddd} 63u {vddd} 63.005u 0)
RRG range_src RANGE 100
CRG RANGE 0 10f
* power-down low: the TIA runs
VPD PD 0 0

* the IP
XDUT IIN ITEST VOUT VCM VREF TEST RANGE PD D7 D6 D5 D4 D3 D2 D1 D0 CMP VDDA VDDD 0 alnorm_tia

* the logic: RTL in d_cosim; one threshold at VDDD/2 into it, 0.5 ns bridge edges (a standard
* cell's output at 1.2 V into a route), 1 kOhm of driver resistance and 20 fF of route to the
* level shifters on each code line
* READ low (no read mode here) and the fuse read as blown (misread7, misread0 low)
VREAD READ 0 0
VMR7 mr7 0 0
VMR0 mr0 0 0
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
save VOUT VREF VCM VDDD done co7 co6 co5 co4 co3 co2 co1 co0 D7 D6 D5 D4 D3 D2 D1 D0
tran 5n 66u 0 20n
* the post script `python3 benches/measure.py trim` reads this table: the code read by the tester
* from CODE_OUT at 34 us, the code on D in normal mode at 44 us (the fuse), DONE's time and the
* chord (VOUT averaged 44-45 us minus 38-39 us) / 100 uA, and the chord with the clock running
* (47-48 us minus 51-52 us); it prints code, code_normal, done_us, zt_ohm, zt_err_pct and
* clock_shift_pct, and fails if DONE never rose or a bit is undecided; then range 2's chord at the
* same code, zt2_ohm and zt2_err_pct (from 2.5 kOhm), linear2_pct (VOUT at 600 uA from the chord's
* line, in % of the line's rise) and range_switch_us (the later of the two settlings to within 1 %
* of the new range's signal after RANGE changes)
wrdata trim_wave.txt v(VCM) v(VDDD) v(done) v(co0) v(co1) v(co2) v(co3) v(co4) v(co5) v(co6) v(co7) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7) v(VOUT) v(VREF)
.endc
.end
