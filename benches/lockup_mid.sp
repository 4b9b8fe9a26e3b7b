weavosc lockup_mid: the whole macro from a mid-rail latch (DR-7)
* both latch nodes held at VDD/2 for the operating point, then released
* weavosc_en's latch nodes M and S at VDD/2 too, its timer full (T at VDD): the other way
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64

VDD vdd 0 {vdd}
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
CL clk 0 50f
* trim pins through the kit-sized drivers' output resistance and capacitance (DR-15)
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.xlat.q)={vdd/2} v(xdut.xlat.qb)={vdd/2} v(xdut.xen.m)={vdd/2} v(xdut.xen.s)={vdd/2} v(xdut.xen.t)={vdd}

.tran 0.1n 9u 0 1n
.save v(clk) v(vdd)

.control
run
let vhalf = 0.5*v(vdd)[0]
meas tran s_r1 when v(clk)=$&vhalf rise=1 td=5u
meas tran s_r2 when v(clk)=$&vhalf rise=2 td=5u
meas tran s_r3 when v(clk)=$&vhalf rise=3 td=5u
meas tran s_r4 when v(clk)=$&vhalf rise=4 td=5u
meas tran s_r5 when v(clk)=$&vhalf rise=5 td=5u
meas tran e_r1 when v(clk)=$&vhalf rise=1 td=7.2u
meas tran e_r9 when v(clk)=$&vhalf rise=9 td=7.2u
let f_final = 8/(e_r9 - e_r1)
let e1 = abs(1/(s_r2 - s_r1)/f_final - 1)
let e2 = abs(1/(s_r3 - s_r2)/f_final - 1)
let e3 = abs(1/(s_r4 - s_r3)/f_final - 1)
let e4 = abs(1/(s_r5 - s_r4)/f_final - 1)
compose errs values $&e1 $&e2 $&e3 $&e4
let mid_settle_error_pct = 100*vecmax(errs)
echo "mid_settle_error_pct = $&mid_settle_error_pct"
.endc
.end
