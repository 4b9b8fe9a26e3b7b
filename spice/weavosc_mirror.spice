* weavosc_mirror: PMOS wide-swing cascode mirror bank.
* Copies I_REF (2 uA, sunk from IREF by weavosc_ref) into three sourced outputs:
*   ICHA, ICHB = 4 uA each (2 units) into the timing caps (node 0 V .. V_TH + 50 mV),
*   ITH        = 4 uA (2 units) into weavosc_rtrim (node V_TH = 0.15 .. 0.45 V).
* IREFC (2 uA, sunk by weavosc_ref) sets the cascode gate VBPC: the IREFC node is VBPC.
* VBP (main gate line) is exported for the comparator tails (gate load only).
*
* Unit main device: sg13_lv_pmos W=3u L=2u (6 um^2, DR-4 mismatch floor; 2 uA at
* V_SG about 0.51 V at tt, moderate inversion, V_SDsat (PSP vdss) 0.16..0.21 V).
* Every unit is its own instance, with its own unit cascode (m= would share one
* mismatch draw).
*
* Intended placement (one row of main units, cascodes in a second row in the same
* order, all in one n-well at VDD; D = dummy, R = input, A/B = I_CH legs,
* T = I_TH leg): I_CH and I_TH units interleaved in common centroid about R:
*      D  A1  T1  B1  R  B2  T2  A2  D
*   position 1..9: A (2,8), T (3,7), B (4,6), R (5) share the centroid 5.
* XB1, XB2 (cascode bias) sit beside the row; they need no matching to the row.
*
* Cascode bias: IREFC flows through XB1 (a narrow copy of the main unit, gate at
* VBPC, held in triode) and XB2 (a replica of the unit cascode, diode connected).
* XB1's drop X tracks the main units' V_SDsat over process and temperature (the
* triode drop of a long device follows V_GS - V_T in strong and U_T in weak
* inversion), and XB2 replicates the cascodes' V_SG with the same source voltage and
* body effect, so every main unit gets V_SD = X. Sized for V_SD - V_SDsat of the
* mains of about 60 mV at slow (1.08 V, -20 C), which leaves the outputs the most
* headroom: output compliance about VDD - 0.33 V.
* Limits of this sizing (mirror bench): VBPC = VDD - X - V_SG,casc is 0.371 V at slow,
* against the about 0.35 V the reference's IREFC sink needs; the input cascode XCR
* has V_SD = V_SG,main - X, only 9 mV above its V_SDsat at fast (105 C, weak
* inversion): it sets I_out/I_REF (which cancels), not I_TH/I_CH.
*
.subckt weavosc_mirror VDD VSS IREF IREFC ICHA ICHB ITH

* --- input (diode-connected through its cascode: gates on IREF = gate line) ---
XMR   NR   IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main, input leg (R)
XCR   IREF IREFC NR  VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode: wide and short, weak inversion: V_SG near V_T and V_SDsat about 0.1 V

* --- I_CH leg A: 2 units ---
XMA1  NA1  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main A1
XCA1  ICHA IREFC NA1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode A1
XMA2  NA2  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main A2
XCA2  ICHA IREFC NA2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode A2

* --- I_CH leg B: 2 units ---
XMB1  NB1  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main B1
XCB1  ICHB IREFC NB1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode B1
XMB2  NB2  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main B2
XCB2  ICHB IREFC NB2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode B2

* --- I_TH leg: 2 units ---
XMT1  NT1  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main T1
XCT1  ITH  IREFC NT1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode T1
XMT2  NT2  IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; unit main T2
XCT2  ITH  IREFC NT2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; unit cascode T2

* --- row-end dummies (off: gate, drain, source at VDD) ---
XMD1  VDD  VDD  VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; dummy, left row end
XMD2  VDD  VDD  VDD VDD sg13_lv_pmos w=3u l=2u ng=1   ; dummy, right row end

* --- cascode bias from IREFC ---
XB1   NBC  IREFC VDD VDD sg13_lv_pmos w=0.7u l=2u ng=1  ; triode drop X = V_SD of the mains: 0.7u puts them 3 U_T above V_SDsat at slow (DR-14)
XB2   IREFC IREFC NBC VDD sg13_lv_pmos w=10u l=0.5u ng=2 ; replica of the unit cascode (same size, source voltage and body)

.ends weavosc_mirror
