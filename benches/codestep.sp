weavosc codestep: the trim code changed while the clock runs (design review DR-15)
* start as in count.sp at {code}; the pins step to {code1} at {tstep}
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 code1=0 tstep=0.5u

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimpins c0={code} c1={code1} tstep={tstep}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}
bstep ssense 0 v = {tstep}
bcode csense 0 v = {code1}

.tran 0.1n {tstep+5.2u} 0 1n
.save v(clk) v(vdd) v(ssense) v(csense)

.control
run
let vhalf = v(vdd)[0]/2
let t_from = v(ssense)[0] + 2u
let t_last = v(ssense)[0] + 3.2u
meas tran code1 avg v(csense) from=0 to=0.1u
meas tran s_r1 when v(clk)=$&vhalf rise=1 td=$&t_from
meas tran s_r2 when v(clk)=$&vhalf rise=2 td=$&t_from
meas tran s_r3 when v(clk)=$&vhalf rise=3 td=$&t_from
meas tran s_r4 when v(clk)=$&vhalf rise=4 td=$&t_from
meas tran s_r5 when v(clk)=$&vhalf rise=5 td=$&t_from
meas tran e_r1 when v(clk)=$&vhalf rise=1 td=$&t_last
meas tran e_r9 when v(clk)=$&vhalf rise=9 td=$&t_last
let f_final = 8/(e_r9 - e_r1)
let e1 = abs(1/(s_r2 - s_r1)/f_final - 1)
let e2 = abs(1/(s_r3 - s_r2)/f_final - 1)
let e3 = abs(1/(s_r4 - s_r3)/f_final - 1)
let e4 = abs(1/(s_r5 - s_r4)/f_final - 1)
compose errs values $&e1 $&e2 $&e3 $&e4
let step_settle_error_pct = 100*vecmax(errs)
let f_new_mhz = f_final/1e6
echo "step_settle_error_pct = $&step_settle_error_pct"
echo "f_new_mhz = $&f_new_mhz"
echo "code1 = $&code1"
.endc
.end
