* weavosc_timing: the two timing capacitors and their reset switches.
* CA and CB are charged in turn by I_CH = 4 uA from the mirror bank; a high
* RSTA (RSTB) discharges CA (CB) and holds it near VSS for the other half period.
* t_half = C_eff * V_TH / I_CH + t_d: C sets the period at the trimmed R_T.
.subckt weavosc_timing VSS CA CB RSTA RSTB
* 26.2 um x 26.2 um = 686 um^2 at 1.5 fF/um^2 = 1.03 pF: with R_T(code) and the
* measured t_d (about 9 ns at tt) code 64 runs a few % below 8 MHz, so the
* trim range holds 8 MHz at both the slow and the fast process (DR-1).
XCA CA VSS cap_cmim w=26.2u l=26.2u
XCB CB VSS cap_cmim w=26.2u l=26.2u
* Reset: W = 1.6 um, L = 0.13 um (one finger; lv NMOS leak more at longer L).
* Closed at VDD it holds the node at R_on * I_CH, about 1.6 mV at tt (0.8% of
* V_TH, a constant that the trim takes up); open at 0.45 V it leaks about
* 3.4 nA at ff, 105 C, under 0.1% of I_CH (DR-12). Leakage and residual both
* scale with W, in opposite directions: this W sits on the leakage line.
XMRA CA RSTA VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMRB CB RSTB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
* Wire load of each cap node (to the mirror output, the comparator gate and
* the reset drain), an estimate until the block is drawn.
XPA CA VSS cparasitic c=8f
XPB CB VSS cparasitic c=8f
.ends weavosc_timing
