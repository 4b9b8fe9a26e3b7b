weavosc lockup_latch: weavosc_latch alone, the lock-up states of DR-7
* reset loads W=10u L=0.13u (wider than the macro's 1.6u resets), 50 fF on CLK
.param vdd=1.2
VDD vdd 0 {vdd}
VSA sa 0 PWL(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)
VSB sb 0 PWL(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)
XL vdd 0 sa sb rsta rstb clk weavosc_latch
XRA 0 rsta 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XRB 0 rstb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
CCLK clk 0 50f
* latch nodes at VDD/2: run 2's start (run 1's inputs set the latch at 5 ns)
.ic v(xl.q)={vdd/2} v(xl.qb)={vdd/2}
.save v(sa) v(sb) v(rsta) v(rstb) v(clk) v(vdd) v(xl.q) v(xl.qb)
.control
* run 1: both set, then both released together
tran 10p 80n
let vh = v(vdd)[0]/2
meas tran rsta_both_v find v(rsta) at=30n
meas tran rstb_both_v find v(rstb) at=30n
meas tran ra_end find v(rsta) at=80n
meas tran rb_end find v(rstb) at=80n
print rsta_both_v rstb_both_v
let resolved = ((ra_end gt vh) + (rb_end gt vh)) eq 1
print resolved
* run 2: both inputs low, latch nodes at mid-rail
alter vsa pwl = [ 0 0 40n 0 ]
alter vsb pwl = [ 0 0 40n 0 ]
tran 10p 40n uic
let vh2 = v(vdd)[0]/2
meas tran ra_mid find v(rsta) at=40n
meas tran rb_mid find v(rstb) at=40n
let resolved_mid = ((ra_mid gt vh2) + (rb_mid gt vh2)) eq 1
print resolved_mid
.endc
.end
