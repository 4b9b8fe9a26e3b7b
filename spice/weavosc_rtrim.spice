* weavosc_rtrim: trimmed threshold resistor R_T(code), from VTH to VSS
* R_T = R_FIX + (127 - code) * R_LSB, R_FIX = 38.2 kohm, R_LSB = 240 ohm (DR-1): the range
* widened in release 0.6 for the comparator's larger process spread of t_d (design notes)
* TRIMk high bypasses segment k: higher code, lower R_T, higher frequency; 64 = reset code
* rppd w = 1u at tt: R = 70 ohm + 256.9 ohm/um * l (kit minimum 0.5 um both ways);
* lengths on the 5 nm grid, each the nearest to its multiple of R_LSB (1.28 ohm a step)
* switches below R_FIX, LSB at the bottom and MSB on top (leakage at 105 C)
.subckt weavosc_rtrim VDD VSS VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* segment 0: 240 ohm (1 R_LSB)
XRS0   S0  VSS VSS rppd w=1u l=0.66u                   ; 70 + 256.9*0.66 = 239.6 ohm, R_LSB
XN0    S0  TRIM0 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; bypass bit 0; 40u: low R_on, leaks only across small segments
* segment 1: 480 ohm
XRS1   S1  S0  VSS rppd w=1u l=1.595u                  ; 479.7 ohm, 2 R_LSB - 0.06%
XN1    S1  TRIM1 S0 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; bypass bit 1
* segment 2: 960 ohm
XRS2   S2  S1  VSS rppd w=1u l=3.465u                  ; 960.2 ohm, 4 R_LSB + 0.02%
XN2    S2  TRIM2 S1 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; bypass bit 2
* segment 3: 1920 ohm
XRS3   S3  S2  VSS rppd w=1u l=7.2u                    ; 1919.7 ohm, 8 R_LSB - 0.02%
XN3    S3  TRIM3 S2 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; bypass bit 3
* segment 4: 3840 ohm = 1 unit (segments 4..6 of matched units: the 63 -> 64 carry)
XRS4A  S4  S3  VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm, 16 R_LSB
XN4    S4  TRIM4 S3 VSS sg13_lv_nmos w=30u l=0.13u ng=6  ; bypass bit 4; narrower where an open switch's leakage counts
* segment 5: 7680 ohm = 2 units
XRS5A  S5A S4  VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm
XRS5B  S5  S5A VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm
XN5    S5  TRIM5 S4 VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; bypass bit 5
* segment 6: 15360 ohm = 4 units
XRS6A  S6A S5  VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm
XRS6B  S6B S6A VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm
XRS6C  S6C S6B VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm
XRS6D  S6  S6C VSS rppd w=1u l=14.675u                 ; unit 3840.0 ohm
XN6    S6  TRIM6 S5 VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; bypass bit 6 (MSB)
* R_FIX: 38.2 kohm = 6 x 6.37 kohm
XRF1   F1  S6  VSS rppd w=1u l=24.51u                  ; 6366.7 ohm
XRF2   F2  F1  VSS rppd w=1u l=24.51u                  ; 6366.7 ohm
XRF3   F3  F2  VSS rppd w=1u l=24.51u                  ; 6366.7 ohm
XRF4   F4  F3  VSS rppd w=1u l=24.51u                  ; 6366.7 ohm
XRF5   F5  F4  VSS rppd w=1u l=24.51u                  ; 6366.7 ohm
XRF6   VTH F5  VSS rppd w=1u l=24.51u                  ; 6366.7 ohm
* threshold filter: 2 pF, 36.5 um x 36.5 um, against the comparators' kick on VTH
XCF    VTH VSS cap_cmim w=36.5u l=36.5u
.ends weavosc_rtrim
