* an extracted-style netlist: three fingers of one device (one written the other way round),
* a dummy, a second device, a capacitor and a resistor
.subckt blk A B G VDD VSS
X0 A G B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.7u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.7u pre_layout=0
X2 A G B VSS sg13_hv_nmos
+ ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.7u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.7u pre_layout=0
X4 VDD G A VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.45u pre_layout=0
C0 A VSS 3.5f
C1 body_x A 2.0f
Rfloat0 body_x 0 1e15
X5 A B VSS rsil w=0.5u l=10u b=0
X6 dum1 dum1 VSS rsil w=0.5u l=10u b=0
C2 dum1 VSS 1.0f
X7 A A VSS rsil w=0.5u l=10u b=0
.ends blk
