* lf, a made-up leaf extraction
.subckt lf VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
C0 IN VSS 1f
C1 OUT VSS 2f
C2 IN OUT 0.5f
C3 IN x 0.3f
C4 VDD x 0.7f
.ends lf
