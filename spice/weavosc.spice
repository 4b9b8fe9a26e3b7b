* weavosc: trimmed 8 MHz relaxation oscillator, top level (instances only)
* not a listed cell: decks .include it
* the reference with its loop closed (weavosc_ref_core is a listed cell)
.include weavosc_ref.spice
.subckt weavosc VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK EN
* reference: I_REF = 2 uA sunk from IREF and from IREFC; PD high powers it down with the bank's gate line
XREF VDD VSS IREF IREFC PD PDB weavosc_ref
* mirror bank: I_CH into each cap, I_TH into R_T; its gate line IREF biases the comparators
XMIR VDD VSS IREF IREFC CA CB VTH weavosc_mirror
* threshold resistor with the binary trim
XRT VDD VSS VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 weavosc_rtrim
* timing capacitors and resets
XTIM VSS CA CB RSTA RSTB weavosc_timing
* comparators: SA high when CA has reached V_TH, SB likewise for CB; HOLD forces both high
* the tail current goes to the comparator whose capacitor charges: TA, TB are their tails
XCMPA VDD VSS CA VTH SA IREF HOLD RSTA RSTB TA TB weavosc_comp
XCMPB VDD VSS CB VTH SB IREF HOLD RSTB RSTA TB TA weavosc_comp
* SR latch: SA resets A and releases B, SB the reverse; CLK buffered
XLAT VDD VSS SA SB RSTA RSTB CLK weavosc_latch
* power-down control: the stop timed to CLK, the start held until the reference is up
XEN VDD VSS EN CLK IREF PD PDB HOLD weavosc_en
.ends weavosc
