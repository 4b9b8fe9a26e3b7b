* weavosc_en: power-down control, the only cell that takes EN (DR-26)
* stop: EN low sampled at CLK's rise; from the fall HOLD forces both comparator
* outputs high (the DR-7 state: both resets closed, CLK low), then PD turns the biases off
* start: EN high clears PD at once; HOLD stays until the timer node T, charged from
* the bank's gate line, passes its detector, so the hold waits for the reference (DR-25)
* HOLD = not DONE or (F1 and not CLK); PD = HOLD and not EN
* static CMOS throughout: CLK stops low for as long as EN stays low
.subckt weavosc_en VDD VSS EN CLK VBP PD PDB HOLD
* logic devices: minimum length (lowest leakage at fast), NMOS 0.3u, PMOS 0.45u
* CKB for the clocked inverters
XPK  CKB  CLK  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XNK  CKB  CLK  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* master latch, transparent while CLK is low: M = not EN
XPM1 PM1  EN   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XPM2 M    CLK  PM1  VDD sg13_lv_pmos w=0.45u l=0.13u
XNM2 M    CKB  NM1  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNM1 NM1  EN   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XPMI MB   M    VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XNMI MB   M    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* master keeper, clocked while CLK is high
XPM3 PM3  MB   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XPM4 M    CKB  PM3  VDD sg13_lv_pmos w=0.45u l=0.13u
XNM4 M    CLK  NM3  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNM3 NM3  MB   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* slave latch, transparent while CLK is high: S = M as at CLK's rise
XPS1 PS1  MB   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XPS2 S    CKB  PS1  VDD sg13_lv_pmos w=0.45u l=0.13u
XNS2 S    CLK  NS1  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNS1 NS1  MB   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* 50 fF gate caps on M and S: a latch node of a few fF can flip within one 1 ns simulator step
* unseen by the charge-based step control (chgtol 10 fC; design notes); they cost about 1 ns a transition
XCM  VSS  M    VSS  VSS sg13_lv_nmos w=2u l=2u
XCS  VSS  S    VSS  VSS sg13_lv_nmos w=2u l=2u
* F1B = NAND(S, CLRB): the stop request, cleared while EN and DONE are both high
XPF1 F1B  S    VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XPF2 F1B  CLRB VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XNF1 F1B  S    NF1  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNF2 NF1  CLRB VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* slave keeper, clocked while CLK is low
XPS3 PS3  F1B  VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XPS4 S    CLK  PS3  VDD sg13_lv_pmos w=0.45u l=0.13u
XNS4 S    CKB  NS3  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNS3 NS3  F1B  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* CLRB = NAND(EN, DONE)
XPC1 CLRB EN   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XPC2 CLRB DONE VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XNC1 CLRB EN   NC1  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNC2 NC1  DONE VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
* HOLD = OAI21: not (DONE and (F1B or CLK)); drives two comparator clamps
XPH1 HOLD DONE VDD  VDD sg13_lv_pmos w=0.9u  l=0.13u
XPH2 PH2  F1B  VDD  VDD sg13_lv_pmos w=0.9u  l=0.13u
XPH3 HOLD CLK  PH2  VDD sg13_lv_pmos w=0.9u  l=0.13u
XNH1 HOLD DONE NH1  VSS sg13_lv_nmos w=0.6u  l=0.13u
XNH2 NH1  F1B  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u
XNH3 NH1  CLK  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u
XPHI HOLDB HOLD VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNHI HOLDB HOLD VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* PD = NOR(HOLDB, EN): the biases go off only once HOLD is up and EN is low
XPP1 PP1  EN   VDD  VDD sg13_lv_pmos w=0.9u  l=0.13u
XPP2 PD   HOLDB PP1 VDD sg13_lv_pmos w=0.9u  l=0.13u
XNP1 PD   EN   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XNP2 PD   HOLDB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XPPI PDB  PD   VDD  VDD sg13_lv_pmos w=0.9u  l=0.13u
XNPI PDB  PD   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u
* timer: a bank-gate copy charges CT, reset while PD is high
* 0.6u/4u: about a tenth of a bank unit's 2 uA; long L for matching to the bank
XPT  T    VBP  VDD  VDD sg13_lv_pmos w=0.6u  l=4u
XNT  T    PD   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XCT  T    VSS  cap_cmim w=10.7u l=10.7u
* detector: strong PMOS, weak NMOS: trips near VDD - |V_TP|, so the hold follows the supply less
XPD  TB   T    VDD  VDD sg13_lv_pmos w=1u    l=0.13u
XND  TB   T    VSS  VSS sg13_lv_nmos w=0.15u l=1u
* keeper: once past the trip point T snaps to VDD, so DONE cannot chatter on a slow ramp
XPKT T    TB   VDD  VDD sg13_lv_pmos w=0.15u l=0.5u
XPDN DONE TB   VDD  VDD sg13_lv_pmos w=0.45u l=0.13u
XNDN DONE TB   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
.ends weavosc_en
