* lockup_latch: weavosc_latch alone, the lock-up states of DR-7
* Loads as in the macro: one reset NMOS gate (W=10u L=0.13u) on RSTA and on
* RSTB, 50 fF on CLK. Inputs are ideal ramps with 1 ns edges.
* Run 1: SA = SB = 1 from 5 ns: prints rsta_both_v, rstb_both_v at 30 ns (both
*        should be near VDD); both fall together at 40 ns; prints resolved = 1
*        when exactly one of RSTA/RSTB is above VDD/2 at 80 ns, else 0.
* Run 2: SA = SB = 0, latch nodes Q and QB started at VDD/2 (.ic, tran uic;
*        run 1 also starts from that forced point, harmless as both inputs
*        set the latch at 5 ns);
*        prints resolved_mid = 1 when exactly one of RSTA/RSTB is above VDD/2
*        at 40 ns, else 0.
.param vdd=1.2
VDD vdd 0 {vdd}
VSA sa 0 PWL(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)
VSB sb 0 PWL(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)
XL vdd 0 sa sb rsta rstb clk weavosc_latch
XRA 0 rsta 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XRB 0 rstb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
CCLK clk 0 50f
.ic v(xl.q)={vdd/2} v(xl.qb)={vdd/2}
.save v(sa) v(sb) v(rsta) v(rstb) v(clk) v(vdd) v(xl.q) v(xl.qb)
.control
* --- run 1: both set, then both released together
tran 10p 80n
let vh = v(vdd)[0]/2
meas tran rsta_both_v find v(rsta) at=30n
meas tran rstb_both_v find v(rstb) at=30n
meas tran ra_end find v(rsta) at=80n
meas tran rb_end find v(rstb) at=80n
print rsta_both_v rstb_both_v
let resolved = ((ra_end gt vh) + (rb_end gt vh)) eq 1
print resolved
* --- run 2: both inputs low, latch nodes at mid-rail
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
