* weavosc_mirror: PMOS wide-swing cascode mirror bank
* I_REF (2 uA sunk from IREF) into ICHA, ICHB and ITH, 2 units (4 uA) each
* IREF is the gate line, also the comparators' bias at the top (DR-13); IREFC is the cascode gate
* every unit its own instance and cascode (m= would share one mismatch draw)
* row D A1 T1 B1 R B2 T2 A2 D (common centroid about R), cascodes in a second row
.subckt weavosc_mirror VDD VSS IREF IREFC ICHA ICHB ITH

* input, diode connected through its cascode
XMR   NR   IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main, 6 um^2 (DR-4), input leg (R)
XCR   IREF IREFC NR  VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode: wide and short, weak inversion, V_SDsat about 0.1 V

* I_CH leg A
XMA1  NA1  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main A1
XCA1  ICHA IREFC NA1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode A1
XMA2  NA2  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main A2
XCA2  ICHA IREFC NA2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode A2

* I_CH leg B
XMB1  NB1  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main B1
XCB1  ICHB IREFC NB1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode B1
XMB2  NB2  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main B2
XCB2  ICHB IREFC NB2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode B2

* I_TH leg
XMT1  NT1  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main T1
XCT1  ITH  IREFC NT1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode T1
XMT2  NT2  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main T2
XCT2  ITH  IREFC NT2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode T2

* row-end dummies, off
XMD1  VDD  VDD  VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; dummy, left row end
XMD2  VDD  VDD  VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; dummy, right row end

* cascode bias from IREFC: every main gets V_SD = XB1's triode drop
XB1   NBC  IREFC VDD VDD sg13_lv_pmos w=0.7u l=2u ng=1  ; triode drop X = V_SD of the mains: 0.7u puts them 3 U_T above V_SDsat at slow (DR-14)
XB2   IREFC IREFC NBC VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; replica of the unit cascode (same size, source voltage and body)

.ends weavosc_mirror
