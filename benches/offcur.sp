weavosc offcur: supply current with EN held low through a supply ramp, then EN raised
* VDD from 0 in {tramp}; the current is averaged over the last us before EN rises at {ton},
* from a transient (the nodes settle from 0 V; no operating point to fail over)
* the trim drivers have their own supply: their current is not the macro's
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 tramp=1u ton=3u trun=6.6u

vdd vdd 0 PWL(0 0 {tramp} {vdd})
vddp vddp 0 PWL(0 0 {tramp} {vdd})
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk en weavosc
cl clk 0 50f
xpins vddp 0 t0 t1 t2 t3 t4 t5 t6 trimpins c0={code} c1={code}
ven en 0 PWL(0 0 {ton} 0 {ton+1n} {vdd})
bon tsense 0 v = {ton}
btr trs 0 v = {tramp}

.tran 0.1n {ton+trun} 0 1n
.save v(clk) v(en) v(vdd) i(vdd) v(tsense) v(trs) v(xdut.vth)

.control
run
meas tran ton_s find v(tsense) at=0
meas tran tramp_s find v(trs) at=0
let t0 = ton_s - 1u
let t1 = ton_s - 10n
meas tran i_off avg i(vdd) from=$&t0 to=$&t1
let off_na = -1e9*i_off
meas tran vdd_v find v(vdd) at=$&t1
meas tran clk_off_max max v(clk) from=$&tramp_s to=$&t1
echo "off_na = $&off_na"
echo "vdd_v = $&vdd_v"
echo "clk_off_max_v = $&clk_off_max"
wrdata offcur_wave.txt v(clk) v(en) v(xdut.vth)
.endc
.end
