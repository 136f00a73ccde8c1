* bias: beta-multiplier (constant-gm) bias of Alnorm with start-up, sg13_hv MOS, VDDA 3.0-3.6 V
.subckt bias IB1 IB2 IB3 PD PDB VDDA VSS
* --- core
* NMOS diode: 20u/1u at 10 uA, weak inversion (gm/Id ~ 20)
XMN1 nbias nbias VSS VSS sg13_hv_nmos w=20u l=1u ng=1
* 4 x XMN1 over the resistor: dVgs = n*Vt*ln(4) ~ 50 mV across XR
XMN2 pgate nbias rsrc VSS sg13_hv_nmos w=20u l=1u ng=1 m=4
* rppd 1u x 26u (26 sq x 260 Ohm ~ 6.9 kOhm with heads): sets 10 uA at tt; rppd drifts +170 ppm/K
XR rsrc VSS VSS rppd w=1u l=26u b=0
* PMOS mirror 5u/2u (long: its copies hold 10 uA against consumer diodes of 0.6-1.2 V)
XMP1 nbias pgate VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
XMP2 pgate pgate VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
* outputs: 10 uA each, separate devices (independent mismatch)
XMP3 IB1 pgate VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
XMP4 IB2 pgate VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
* IB3 for the VCM buffer, which opens its end of the line outside range 2
XMP5 IB3 pgate VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
* --- start-up
* weak pull-up of su: three 0.5u/40u PMOS in series, < 0.5 uA at 3.6 V (the start-up leg's leftover),
* gates on VSS
XMS1A su_a VSS VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1
XMS1B su_b VSS su_a VDDA sg13_hv_pmos w=0.5u l=40u ng=1
XMS1C su_c VSS su_b VDDA sg13_hv_pmos w=0.5u l=40u ng=1
* power-down opens the leg at its foot: a minimum PMOS gated by PD, in series, its drop a few mV at
* < 0.5 uA. Opened there, the stack's nodes sit at VDDA in power-down with their channels already
* inverted, so PD's edge moves no channel charge in them. Neither the stack's own gates on PD nor
* this switch at the stack's top: each time the long channels' charge came from a floating mid node
* when PD fell, and the runs stopped on 'timestep too small' (doc/notes/pd-startup-gate-charge.md)
XMS1E su PD su_c VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* detector: a copy of XMN1 (10 uA when running) overpowers the pull-up and holds su near VSS
XMS2 su nbias VSS VSS sg13_hv_nmos w=20u l=1u ng=1
* injector: pulls pgate down while su is high (zero-current state); off (pA) once running
XMS3 pgate su VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* --- power-down: minimum switches, each holding a node that carries no current when off
* pgate to VDDA: every PMOS of the mirror and its copies at Vgs = 0
XMPDP pgate PDB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
* nbias to VSS: the core's NMOS and the start-up detector off
XMPDN nbias PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* su to VSS: the injector XMS3 off, so the start-up cannot fight XMPDP
XMPDS su PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* the bias lines to VSS: the consumers' NMOS diodes (op-amp, comparator, VCM buffer) at Vgs = 0
XMPD1 IB1 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPD2 IB2 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPD3 IB3 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* estimated wire loads, removed once drawn
CW_pgate pgate VSS 20f
CW_nbias nbias VSS 10f
CW_su su VSS 5f
.ends bias
