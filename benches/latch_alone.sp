weavosc latch_alone: the latch alone, delay from SA's rise to RSTA's rise and to CLK's rise
* loads as in the macro: each reset drives one 1.6u/0.13u switch gate, 50 fF on CLK;
* SA and SB with 1 ns edges, as the comparators give; SB's pulse first resolves the latch
* (Q low, QB high, RSTB high), then SA sets it
.param vdd=1.2
VDD vdd 0 {vdd}
VSA sa 0 PWL(0 0 30n 0 31n {vdd})
VSB sb 0 PWL(0 0 2n 0 3n {vdd} 10n {vdd} 11n 0)
XL vdd 0 sa sb rsta rstb clk weavosc_latch
XRA 0 rsta 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1
XRB 0 rstb 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1
CCLK clk 0 50f
.save v(sa) v(sb) v(rsta) v(rstb) v(clk) v(vdd)
.control
tran 10p 50n
let vh = v(vdd)[0]/2
meas tran t_sa when v(sa)=$&vh rise=1 td=20n
meas tran t_rsta when v(rsta)=$&vh rise=1 td=20n
meas tran t_rstb when v(rstb)=$&vh fall=1 td=20n
meas tran t_clk when v(clk)=$&vh rise=1 td=20n
let sa_rsta_ns = 1e9*(t_rsta - t_sa)
let sa_rstb_ns = 1e9*(t_rstb - t_sa)
let clk_ns = 1e9*(t_clk - t_sa)
print sa_rsta_ns sa_rstb_ns clk_ns
.endc
.end
