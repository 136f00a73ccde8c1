* an extracted-style op-amp netlist: devices renamed and split a finger each, ports as the schematic
.subckt opamp INP INN OUT IB VDDA VSS
X0 d1 INN tail tail sg13_hv_pmos w=10u l=0.7u
X1 out1 INP tail tail sg13_hv_pmos w=10u l=0.7u
X2 d1 INN tail tail sg13_hv_pmos
+ w=10u l=0.7u
X3 VDDA VDDA tail VDDA sg13_hv_pmos w=10u l=0.7u
X4 d1 d1 VSS VSS sg13_hv_nmos w=10u l=2u
X5 out1 cz VSS rppd w=2u l=10u
C0 INN VSS 3.1f
.ends opamp
.subckt other A B
X9 A INP B B sg13_hv_pmos w=1u l=1u
.ends other
