* weavosc, a made-up flat extraction of the top: the leaves' own plus the wiring
.subckt weavosc VDD VSS A B
X0 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=2u l=0.13u
X2 B n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 B n1 VDD VDD sg13_lv_pmos w=2u l=0.13u
C0 A VSS 1.4f
C1 n1 VSS 3.5f
C2 B VSS 2f
C3 A n1 0.5f
C4 n1 B 0.5f
C5 A B 0.2f
C6 A xl1_x 0.3f
C7 n1 xl2_x 0.4f
C8 VDD xl1_x 0.6f
.ends weavosc
