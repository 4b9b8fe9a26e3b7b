weavosc jitter_ramp: one ramp of the macro for the jitter estimate (slope, ramp time, comparator and reset delays)
* start as the trim runs start (benches/count.sp): CA released at 0 V, CB held, latch resolved
* one half period only, no oscillation: the figures feed weavosc.jitterbench
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}
btemp tsense 0 v = temper
bcode csense 0 v = {code}

* 0.1 ns largest step: the delays are read to a few ps
.tran 0.02n 120n 0 0.1n
.save v(xdut.ca) v(xdut.vth) v(xdut.sa) v(xdut.rsta) v(vdd) v(tsense) v(csense)

.control
run
let vdd_v = v(vdd)[0]
let temp_c = v(tsense)[0]
let code = v(csense)[0]
let vth_v = v(xdut.vth)[0]
let vhalf = vdd_v/2
let v20 = 0.2*vth_v
let v80 = 0.8*vth_v
meas tran t_20 when v(xdut.ca)=$&v20 rise=1
meas tran t_80 when v(xdut.ca)=$&v80 rise=1
* the decision: CA crosses V_TH, then comparator A's output and the reset edge
meas tran t_cross when v(xdut.ca)=v(xdut.vth) rise=1
meas tran t_sa when v(xdut.sa)=$&vhalf rise=1
meas tran t_rst when v(xdut.rsta)=$&vhalf rise=1
let slope_v_per_us = (v80 - v20)/(t_80 - t_20)*1e-6
let ramp_ns = t_cross*1e9
let tc_ns = (t_sa - t_cross)*1e9
let td_ns = (t_rst - t_cross)*1e9
echo "ramp_vth_v = $&vth_v"
echo "slope_v_per_us = $&slope_v_per_us"
echo "ramp_ns = $&ramp_ns"
echo "tc_ns = $&tc_ns"
echo "td_ns = $&td_ns"
echo "ramp_code = $&code"
echo "ramp_temp_c = $&temp_c"
echo "ramp_vdd_v = $&vdd_v"
.endc
.end
