* weavosc_timing: the two timing capacitors and their reset switches
.subckt weavosc_timing VSS CA CB RSTA RSTB
* 660 um^2, 0.99 pF each: code 64 a few % below 8 MHz, so the trim reaches 8 MHz at slow and fast (DR-1)
XCA CA VSS cap_cmim w=25.7u l=25.7u
XCB CB VSS cap_cmim w=25.7u l=25.7u
* resets: minimum L (lv NMOS leak more at longer L); W held down by the leakage limit (DR-12)
XMRA CA RSTA VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XMRB CB RSTB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
.ends weavosc_timing
