* weavosc_latch: static CMOS SR latch and output buffers
* SA = SB = 1 closes both resets; the latch never releases both (DR-7)
* the comparators' slow edges go straight into the NORs: regeneration, no Schmitt trigger
.subckt weavosc_latch VDD VSS SA SB RSTA RSTB CLK
* Q = NOR(SB, QB); PMOS 10% wider than the QB side, so a tie resolves to A held, B charging
XPQ1 NQ  SB VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XPQ2 Q   QB NQ  VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XNQ1 Q   SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNQ2 Q   QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* QB = NOR(SA, Q)
XPB1 NQB SA VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPB2 QB  Q  NQB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNB1 QB  SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB2 QB  Q  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* reset drivers: RSTA = NOT QB, RSTB = NOT Q, each into one reset switch gate
XPRA RSTA QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNRA RSTA QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPRB RSTB Q  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNRB RSTB Q  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* clock buffer from Q: small first inverter (light load on Q), then 4u/2u for 50 fF
XPC1 CK1 Q  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNC1 CK1 Q  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPC2 CLK CK1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNC2 CLK CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* dummy of the first clock inverter on QB (equal load on both latch nodes)
XPD1 DK1 QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XND1 DK1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends weavosc_latch
