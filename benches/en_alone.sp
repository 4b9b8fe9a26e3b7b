weavosc en_alone: the power-down control alone, its stop delay, its start hold and PD's delay
* VBP from an ideal 2 uA into a diode-connected bank unit; CLK an ideal 8 MHz square
* starts running (T charged, no stop asked); EN falls in a CLK low phase at ten_f, rises at ten_r
* loads: HOLD two comparator clamps, PD and PDB the bias cells' switches (estimates)
.param ten_f=100n ten_r=300n

vdd  vdd 0 {vdd}
ibp  vbp 0 2u
xmb  vbp vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1
vclk clk 0 PULSE(0 {vdd} 10n 1n 1n 61.5n 125n)
ven  en  0 PWL(0 {vdd} {ten_f} {vdd} {ten_f + 1n} 0 {ten_r} 0 {ten_r + 1n} {vdd})
xen  vdd 0 en clk vbp pd pdb hold weavosc_en
chold hold 0 10f
cpd   pd   0 20f
cpdb  pdb  0 20f
.ic v(xen.t)={vdd} v(xen.s)=0

.save v(clk) v(en) v(hold) v(pd) v(pdb) v(xen.t) v(xen.s) v(xen.m) v(xen.done) v(vdd)
.control
tran 0.05n 2.3u 0 0.2n
let vh = v(vdd)[0]/2
meas tran t_enf when v(en)=$&vh fall=1
meas tran t_ckr when v(clk)=$&vh rise=1 td=$&t_enf
meas tran t_ckf when v(clk)=$&vh fall=1 td=$&t_ckr
meas tran t_hup when v(hold)=$&vh rise=1 td=$&t_ckr
meas tran t_pdup when v(pd)=$&vh rise=1 td=$&t_ckr
meas tran t_enr when v(en)=$&vh rise=1
meas tran t_hdn when v(hold)=$&vh fall=1 td=$&t_enr
let hold_delay_ns = (t_hup - t_ckf)*1e9
let hold_us = (t_hdn - t_enr)*1e6
let pd_delay_ns = (t_pdup - t_hup)*1e9
print hold_delay_ns hold_us pd_delay_ns
.endc
.end
