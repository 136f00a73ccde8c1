* ls_dn: comparator output (0 / VDDA) to the 1.2 V logic (VDDD 1.08 to 1.32 V), non-inverting.
.subckt ls_dn IN OUT VDDD VSS
XMP1 inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1   ; pull-up at VDDD 1.08 V, ss -40 C (|Vgs| - Vth ~ 0.3 V)
XMN1 inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; gate driven to VDDA: strong pull-down
XMP2 OUT inb VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1  ; drives 10 fF logic load plus wire
XMN2 OUT inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
CW_inb inb VSS 2f     ; estimated wire load, removed once drawn
CW_out OUT VSS 5f     ; estimated wire load, removed once drawn
.ends ls_dn
