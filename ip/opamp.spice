* opamp: two-stage Miller op-amp, PMOS input, of the Alnorm TIA
.subckt opamp INP INN OUT IB PD PDB VDDA VSS
* PD at VDDA (PDB at VSS) powers it down: IB is then held at VSS by the bias, and three switches
* hold every node that would otherwise float, so that no current flows (XM6 off with the output
* held at VCM outside)
* bias: IB into an NMOS diode, x2.5 into the PMOS-gate diode
* NMOS diode for IB: 2 x 4u/2u, about 0.8 V at 10 uA (the bias expects 0.6-1.2 V)
XMB1A IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMB1B IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* copy x2.5 = 25 uA into the PMOS diode (long L: ratio held against its 2.5 V drain)
XMB2 pgate IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=5
* PMOS diode, 2 units of 10u/0.5u at 12.5 uA each: the unit current density of XM5 and XM7
XMB3 pgate pgate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1 m=2
* first stage, 407 uA at tt
* tail: 30 units = 375 uA nominal (407 uA with its drain at 1.76 V); > 1 V across it.
* Sized for gm1 (GBW, en at 125 C), not for the 1.0 mA plan: the IP draws 1.30 mA (supply.sp, tt)
XM5 tail pgate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1 m=30
* input pair: 400u/0.7u each at 204 uA, gm/Id ~ 11, gm1 = 2.2 mS: GBW = gm1/(2 pi Cc) ~ 145 MHz
* and en 5.0 nV/rtHz at tt. L = 0.7u, not 1u: Cgg 0.77 pF, not 1.1 pF, on the summing node (the
* loop's feedback factor); 280 um2 each: sigma(Vt) 0.27 mV (Avt 4.5 mV um). Body tied to tail.
* One instance of 40 fingers each (ng), not m copies: copies made with m share one mismatch draw
* of a single 10u x 0.7u unit (sigma(Vos) 1.31 mV in 10 samples; 0.73 mV with ng, opamp_ol, tt).
* Drawn as 4 units of 10 fingers a side, ABBA over BAAB (A = XM1), in their own well and ring.
XM1 d1 INN tail tail sg13_hv_pmos w=400u l=0.7u ng=40
XM2 out1 INP tail tail sg13_hv_pmos w=400u l=0.7u ng=40
* mirror load: 10 x 10u/2u each (200 um2, sigma(Vt) 0.5 mV, Avt 7 mV um), gm/Id ~ 6.5: gm4 = 0.6
* gm1, so its noise and offset count 0.6 times; gds 8 uS: first-stage gain ~ 170 (A0 >= 70 dB).
* Halves drawn separately, 10 fingers each (ng: one mismatch draw of the whole device), as 5
* units of 2 fingers a side in one row, ABBAABBAAB (A = XM3).
XM3 d1 d1 VSS VSS sg13_hv_nmos w=100u l=2u ng=10
XM4 out1 d1 VSS VSS sg13_hv_nmos w=100u l=2u ng=10
* second stage, 836 uA at tt
* driver: 16 x 10u/0.7u, near weak inversion: gm6 = 6.2 mS with Cgg 0.30 pF on out1 (p2); L 0.7u,
* not 0.5u, halves gds6 (90 uS against the 7.75 kOhm load's 129 uS) for A0. Its Vgs at 836 uA is
* the mirror's diode voltage within 2 mV (out1 0.885 V, d1 0.887 V): systematic offset within
* +-0.09 mV at every corner (opamp_ol.sp, schematic)
XM6 OUT out1 VSS VSS sg13_hv_nmos w=10u l=0.7u ng=1 m=16
* load: 60 units = 3 x XM5 = 750 uA nominal; wide for headroom: |Vdsat| ~ 0.18 V (out to 2.98 V
* at 3.0 V sourcing 155 uA, opamp_ol.sp slow_cold and slow_hot, schematic)
XM7 OUT pgate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1 m=60
* Miller compensation
* The TIA's loop crosses over at 27-48 MHz with a feedback factor of about 0.2, so the op-amp's own
* phase there sets the loop's margin at code 255: a lead zero from XRZ answers p2.
* lead resistor: rppd 2u x 10u (5 sq x 260 Ohm + heads ~ 1.4 kOhm) >> 1/gm6 = 160 Ohm: its LHP
* zero 1/(2 pi Cc (Rz - 1/gm6)) ~ 50 MHz gives back the phase of p2 at the loop's crossover (the
* op-amp leads by 6-14 deg at 35 MHz, opamp_ol.sp lag_35mhz_deg); the pole Rz*C(out1) sits near
* 400 MHz, where the TIA's loop gain is below 0.11 (gain margin >= 19.5 dB, phase -180 deg at
* 420-550 MHz: loop.sp's loop gain at tt, slow_cold, fast_cold, fast_hot, schematic).
* rppd tracks the bias's rppd, so gm6*Rz holds over the corners.
* Not unity-gain stable alone (opamp_ol.sp pm_unity_deg 19-37 deg): it is made for the TIA's
* feedback factor of <= 0.3 at high frequency (Cf against the photodiode), in both modes.
XRZ out1 cz VSS rppd w=2u l=10u b=0
* Miller cap: 40u x 40u cmim = 2.4 pF: GBW 135 MHz tt, 100 MHz slow_hot (opamp_ol.sp, schematic)
XCC cz OUT cap_cmim w=40u l=40u
* power-down switches: minimum devices (l at Gat.a3/Gat.a4, w 0.3u: a contact's active), each holding
* a node that nothing holds once IB is at VSS. Off in normal mode at fast_hot: 47 pA (XMPD1, XMPD2)
* and 0.13 nA (XMPU) against the first stage's 294 uA a side (schematic op, pd-opamp-output-stage.md)
* out1 to VSS: the gate of the output sink XM6, else left to fall only on XM4's subthreshold current
* (XM6 sank 27-35 uA from the VCM pin 20 us into a power-down); its drain, 0.2 fF (junction and
* overlap), against out1's 0.30 pF
XMPD1 out1 PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* d1 to VSS: the mirror's gate, so that XM3 and XM4 are off too and out1's switch holds no current
XMPD2 d1 PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* pgate to VDDA: the PMOS bias gate (XM5, XM7, XMB3), which otherwise creeps up on its diode's own
* subthreshold current: the tail and the output stage's load off at once
XMPU pgate PDB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends opamp
