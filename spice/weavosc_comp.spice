* weavosc_comp: two-stage continuous-time comparator, PMOS input (DR-2)
* OUT high when INP (the cap ramp) > INN (V_TH)
* VBP is the bank's gate line, so the delay follows I_REF (DR-3)
* the two comparators' tail units are steered by their drains to the comparator whose
* capacitor charges (DR-38): RST is this one's reset, RSTO the other's, TO the other's TAIL;
* the latch never releases both, and in the DR-7 state both units' drains are open
.subckt weavosc_comp VDD VSS INP INN OUT VBP HOLD RST RSTO TAIL TO
* tail: two units of three quarters of a bank unit, own instances, 1.5 uA each; with the
* other's two, 6 uA into the active pair and none into the idle one (8 uA in all before)
XMT1 D1 VBP VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1
XMT2 D2 VBP VDD VDD sg13_lv_pmos w=2.25u l=2u ng=1
* steering switches: 4u, about 5 mV at 6 uA at the crossing (DR-2 headroom)
XS1 TAIL RST D1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS2 TAIL RST D2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XO1 TO RSTO D1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XO2 TO RSTO D2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* input pair: area 8.4 um^2 each (DR-4); L 0.35u for a lower V_SG at ss, 1.08 V, 105 C
* (DR-2 headroom); weak inversion
* bulk on the common source (own n-well): no body effect on V_SG
* 6 fingers: X on three inner drain stripes, since C_X sets the delay
XM1 Y INP TAIL TAIL sg13_lv_pmos w=24u l=0.35u ng=6
XM2 X INN TAIL TAIL sg13_lv_pmos w=24u l=0.35u ng=6
* mirror load 2u/1u: low enough V_GS that M1 stays saturated at the lowest V_TH
* diode on the INP side
XM3 Y Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM4 X Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* X held low while idle (no tail current): OUT stays low; min L, 0.3u
XMC X RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* second stage: 4 uA against a weak NMOS 0.5u/0.75u in strong inversion: X must rise to its
* V_GS at the stage's current, which follows I_REF up with temperature, so t_d falls with
* temperature about as much as rppd rises (the trimmed drift, DR-34; design notes)
XMP5 OB VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
XMP6 OB VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
XM5 OB X VSS VSS sg13_lv_nmos w=0.5u l=0.75u ng=1
* HOLD high forces OUT high (OB low against MP5, MP6): the DR-7 state, and a driven output
* when VBP is off and X floats; min L, 0.3u: off, it leaks a few nA at fast against 4 uA
XMH OB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* output inverter: restores polarity, sharp edge for the latch
XPI OUT OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNI OUT OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends weavosc_comp
