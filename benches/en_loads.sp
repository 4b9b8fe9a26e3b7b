weavosc en_loads: weavosc_en's output resistances and input charge with EN high, for benches/en_static.spice
* run by hand on a signoff run folder's header and cells: the extracted cell at tt
* CLK stepped 0 to VDD and back (its charge per swing), VBP stepped 0.1 V (its charge);
* HOLD, PD and PDB held 50 mV off their levels (their output resistance)
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbp vbp 0 PWL(0 0.65 300n 0.65 301n 0.75)
vclk clk 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)
vh hold 0 0.05
vpd pd 0 0.05
vpdb pdb 0 {vdd-0.05}
xen vdd 0 en clk vbp pd pdb hold weavosc_en
.ic v(xen.t)={vdd} v(xen.s)=0
.tran 0.01n 400n 0 0.05n
.control
run
meas tran qr integ i(vclk) from=99n to=130n
meas tran qv integ i(vbp) from=299n to=350n
meas tran ih find i(vh) at=50n
meas tran ip find i(vpd) at=50n
meas tran iq find i(vpdb) at=50n
let c_clk_ff = -1e15*qr/v(vdd)[0]
let c_vbp_ff = -1e15*qv/0.1
let r_hold_k = abs(0.05/ih)/1e3
let r_pd_k = abs(0.05/ip)/1e3
let r_pdb_k = abs(0.05/iq)/1e3
print c_clk_ff c_vbp_ff r_hold_k r_pd_k r_pdb_k
.endc
.end
