* en_static: weavosc_en with EN held high, as the count decks of the trim and settle benches see it
* its outputs static (HOLD and PD low, PDB high) through their output resistance, its inputs as
* their charge per swing; measured on the extracted cell at tt by benches/en_loads.sp (design notes 82)
* the enstatic bench bounds what this costs a count against the whole cell
.subckt weavosc_en VDD VSS EN CLK VBP PD PDB HOLD
rhold HOLD VSS 2.54k
rpd   PD   VSS 1.28k
rpdb  PDB  VDD 2.31k
cclk  CLK  VSS 22.4f
cvbp  VBP  VSS 27.0f
.ends weavosc_en
