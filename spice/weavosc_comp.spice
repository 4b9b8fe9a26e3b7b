* weavosc_comp: two-stage continuous-time comparator, PMOS input (DR-2).
* OUT high when INP > INN. INP is the timing-cap ramp (about 3.5 V/us from
* 0 V), INN the threshold V_TH (0.15..0.45 V). All bias comes from VBP, the
* gate of the mirror bank's unit PMOS (W=3u L=2u carries I_REF = 2 uA), so the
* delay follows I_REF (DR-3). Supply current: 4 uA tail, plus 4 uA in the
* second stage only while OUT is high (a few ns a period).
*
* Signal path: the mirror diode sits on the INP side (Y) and the output node X
* on the INN side. While the ramp is below V_TH, X rests near VSS; when INP
* passes INN, X rises through the second stage's threshold (about one NMOS
* V_GS) and the NMOS common-source stage pulls OB down with a current that
* grows exponentially, so OB falls fast; an inverter restores the polarity
* and gives a sharp rail-to-rail OUT for the latch. The resting level of X
* does not depend on INN, so the delay does not follow V_TH (trim code).
* The delay is set by X slewing from VSS to the switching level with the
* pair's differential current gm*(INP-INN): t ~ sqrt(2*C_X*V_sw/(gm*slope)).
.subckt weavosc_comp VDD VSS INP INN OUT VBP
* tail: 2 units of the bank's PMOS (separate instances, own mismatch) = 4 uA
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
* input pair: 16u x 0.5u = 8 um^2 each (DR-4); W/L = 32 puts 2 uA in weak
* inversion: gm about 50 uS and V_SG about 0.43 V at slow, -20 C (DR-2
* headroom; 8u x 1u needs 0.47 V, wider pairs gain < 20 mV and load X more);
* bulk on the common source (own n-well) so V_SG has no body effect;
* 4 fingers put X on two inner drain stripes (C_X sets the delay).
XM1 Y INP TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=4
XM2 X INN TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=4
* NMOS mirror load, W=2u L=1u (2 um^2, sigma V_T about 2.8 mV): its V_GS at
* 2 uA must stay low enough that M1 stays saturated at the lowest V_TH:
* V_Y <= INN + V_SG,in - V_SD,sat,in, i.e. <= 0.28 V at fast (105 C) and
* 0.40 V at tt for INN = 0.15 V; this size gives 0.21 / 0.30 / 0.38 V at
* fast / tt / slow. (A long, narrow load had lower offset but put M1 in
* triode: slower, and a delay that followed V_TH.) Diode on the INP side.
XM3 Y Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM4 X Y VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* second stage: 2 PMOS units (4 uA) against an NMOS 2u/0.5u that switches
* close to the balance level of X (systematic offset +0.4..+1.2 mV over the
* corners; 1u/0.5u gave +3 mV, 3u/0.5u -1..+0.3 mV with more load on X).
XMP5 OB VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
XMP6 OB VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=1
XM5 OB X VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
* output inverter: restores polarity, rail to rail, sharp edge for the latch
XPI OUT OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNI OUT OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends weavosc_comp
