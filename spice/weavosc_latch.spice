* weavosc_latch: static CMOS SR latch and output buffers.
* SA high: RSTA = 1 (cap A held), RSTB = 0 (cap B charges); SB high: the
* reverse; both low: hold; both high: RSTA = RSTB = 1 (both caps held; the
* latch never releases both, DR-7).
*   Q  = NOR(SB, QB),  QB = NOR(SA, Q)   (cross-coupled NOR latch)
*   RSTA = NOT QB,     RSTB = NOT Q      (both NOR outputs low when SA = SB = 1)
*   CLK  = Q through two inverters (50 fF); QB carries an equal dummy inverter
*   so the two latch nodes see the same load and switch alike.
* The NOR inputs take the comparators' slow edges directly: the NMOS of the
* NOR starts the flip when SA/SB pass about V_Tn, and the cross-coupling then
* regenerates, so the latch needs no Schmitt trigger.
* Deliberate asymmetry: the Q-side NOR's PMOS pair is 10% wider (1.1u against
* 1.0u). After SA = SB = 1 both fall together (or from a mid-rail start) Q
* wins and the latch settles to RSTA = 1, RSTB = 0 (A held, B charges) instead
* of hanging metastable in noiseless simulation. The stronger pull-up speeds
* only the Q rising edge by a few ps; the duty cycle is not skewed measurably.
.subckt weavosc_latch VDD VSS SA SB RSTA RSTB CLK
* Q = NOR(SB, QB): series PMOS (1.1u each, 10% stronger), parallel NMOS
XPQ1 NQ  SB VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XPQ2 Q   QB NQ  VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XNQ1 Q   SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNQ2 Q   QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* QB = NOR(SA, Q)
XPB1 NQB SA VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPB2 QB  Q  NQB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNB1 QB  SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB2 QB  Q  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* reset drivers: each drives one reset NMOS gate (10..20 fF)
XPRA RSTA QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNRA RSTA QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPRB RSTB Q  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNRB RSTB Q  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* clock buffer from Q: small first inverter (light load on Q), then a
* 4u/2u inverter for 50 fF
XPC1 CK1 Q  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNC1 CK1 Q  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPC2 CLK CK1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNC2 CLK CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* dummy of the first clock inverter on QB (equal load on both latch nodes)
XPD1 DK1 QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XND1 DK1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends weavosc_latch
