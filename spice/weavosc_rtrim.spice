* weavosc_rtrim: trimmed threshold resistor R_T(code), from VTH to VSS.
*   R_T(code) = R_FIX + (127 - code) * R_LSB      (design review DR-1)
*   R_8 = 50 kohm (8 MHz at tt), R_FIX = 0.78 R_8 = 39.0 kohm, R_LSB = 0.42% R_8 = 210 ohm.
* TRIMk high (CMOS, VDD) closes the NMOS switch across segment k (2^k R_LSB):
* a higher code gives a lower R_T, a lower V_TH and a higher frequency; code 64
* (TRIM6 only) is the reset code.
*
* rppd, bulk pin to VSS. At tt an rppd of w = 1u measures R = 70 ohm + 256.9 ohm/um * l
* (two ends of 35 ohm each, sheet 260 ohm/sq over w + 6 nm); every segment is sized
* net of its ends from that fit and checked by simulation (w = 1u, l >= 0.5u: kit
* minimum 0.5 um both ways).
* Segments 4..6 are series copies of one 3360 ohm unit, so the 63 -> 64 carry rests on
* matched units; segments 0..3 are single strips. R_FIX is six 6.5 kohm strips
* (folded in layout).
*
* Order from VSS upwards: seg0, seg1, ..., seg6, then R_FIX to VTH.
*  - All switches sit below R_FIX, where their source voltage is lowest (at most
*    about 0.11 V): closed switches keep V_GS near VDD.
*  - LSB at the bottom and MSB on top: when the MSB is open (codes 0..63, where
*    the fast process trims) its switch's source sits on the open lower segments,
*    so its off V_GS is negative and its 105 C leakage falls; the closed switches'
*    gate current (about 1 nA per 10 um at ff, 105 C, 1.32 V) reaches VSS through
*    small segments only.
* Switch widths (lv NMOS, l = 0.13u minimum: lv NMOS leak more at longer l, halo):
*  bits 0..3 W = 40u (about 19 ohm at slow): leakage across small segments doesn't matter;
*  bit 4 W = 30u (26 ohm), bits 5, 6 W = 20u (38 ohm): narrower where an open
*  switch's leakage across a large segment counts (ff, 105 C).
*  Closed in total at code 127: 0.39% of R_T at slow (limit 0.5%); largest step
*  0.61% at slow (code 111 -> 112), so the 63 -> 64 carry is below it (limit 0.8%).
*  ff at 105 C, codes 0..23 (where ff trims): R_T moves -0.05..-0.08% from 27 C by
*  switch leakage (all 30u switches with the MSB at the bottom: -0.17%).
*
.subckt weavosc_rtrim VDD VSS VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* --- segment 0: 210 ohm (1 R_LSB) ---
XRS0   S0  VSS VSS rppd w=1u l=0.545u                  ; 70 + 256.9*0.545 = 210 ohm
XN0    S0  TRIM0 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; bypass bit 0
* --- segment 1: 420 ohm ---
XRS1   S1  S0  VSS rppd w=1u l=1.362u                  ; 420 ohm
XN1    S1  TRIM1 S0 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; bypass bit 1
* --- segment 2: 840 ohm ---
XRS2   S2  S1  VSS rppd w=1u l=2.997u                  ; 840 ohm
XN2    S2  TRIM2 S1 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; bypass bit 2
* --- segment 3: 1680 ohm ---
XRS3   S3  S2  VSS rppd w=1u l=6.267u                  ; 1680 ohm
XN3    S3  TRIM3 S2 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; bypass bit 3
* --- segment 4: 3360 ohm = 1 unit ---
XRS4A  S4  S3  VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XN4    S4  TRIM4 S3 VSS sg13_lv_nmos w=30u l=0.13u ng=6  ; bypass bit 4
* --- segment 5: 6720 ohm = 2 units ---
XRS5A  S5A S4  VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XRS5B  S5  S5A VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XN5    S5  TRIM5 S4 VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; bypass bit 5
* --- segment 6: 13440 ohm = 4 units ---
XRS6A  S6A S5  VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XRS6B  S6B S6A VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XRS6C  S6C S6B VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XRS6D  S6  S6C VSS rppd w=1u l=12.807u                 ; unit 3360 ohm
XN6    S6  TRIM6 S5 VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; bypass bit 6 (MSB)
* --- R_FIX: 39.0 kohm = 6 x 6.5 kohm ---
XRF1   F1  S6  VSS rppd w=1u l=25.029u                 ; 6500 ohm
XRF2   F2  F1  VSS rppd w=1u l=25.029u                 ; 6500 ohm
XRF3   F3  F2  VSS rppd w=1u l=25.029u                 ; 6500 ohm
XRF4   F4  F3  VSS rppd w=1u l=25.029u                 ; 6500 ohm
XRF5   F5  F4  VSS rppd w=1u l=25.029u                 ; 6500 ohm
XRF6   VTH F5  VSS rppd w=1u l=25.029u                 ; 6500 ohm
* --- threshold filter: 2 pF cap_cmim, 36.5 um x 36.5 um ---
* Each comparator's input pair couples its tail (which follows the ramp, then
* falls at reset) into VTH through C_gs: without a filter V_TH swung from 0.168
* to 0.229 V around its 0.209 V mean and the frequency at tt, code 64 was 3.6%
* lower than with it. 2 pF (tau = R_T * C = 105 ns at code 64) leaves 2.9 mV of
* ripple; 4 pF moved the frequency by only 0.15% more (design notes, release 0.1).
XCF    VTH VSS cap_cmim w=36.5u l=36.5u
.ends weavosc_rtrim
