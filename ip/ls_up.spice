* ls_up: 1.2 V logic (VDDD) to VDDA level shifter, cross-coupled pmos latch with nmos pull-downs
.subckt ls_up IN OUT OUTB VDDA VDDD VSS
* input inverter on VDDD gives the complement for the second pull-down (hv devices: 1.32 V max is fine)
XMIP inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u   ; input inverter, drives 8u of nmos gate
XMIN inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u
* pull-downs: Vgs = VDDD only; 8u/0.45u sinks ~4x what the 1u/1u latch pmos gives at slow_cold
XMN1 outbi IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2   ; pulls outbi low when IN high
XMN2 outi inb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2   ; pulls outi low when IN low
* latch pmos: long and narrow so the nmos win; 1u/1u
XMP1 outbi outi VDDA VDDA sg13_hv_pmos w=1u l=1u   ; holds outbi high when outi low
XMP2 outi outbi VDDA VDDA sg13_hv_pmos w=1u l=1u   ; holds outi high when outbi low
* output buffers on VDDA: restore edges and drive TG gates (up to ~200u of gate)
XMBP1 OUT outbi VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2   ; OUT = not outbi = IN
XMBN1 OUT outbi VSS VSS sg13_hv_nmos w=4u l=0.45u
XMBP2 OUTB outi VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2   ; OUTB = not outi
XMBN2 OUTB outi VSS VSS sg13_hv_nmos w=4u l=0.45u
* estimated wire load, removed once drawn
CW_outi outi VSS 2f
CW_outbi outbi VSS 2f
CW_inb inb VSS 1f
.ends ls_up
