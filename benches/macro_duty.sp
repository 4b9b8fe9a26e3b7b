weavosc macro_duty: the drawn macro's whole extraction from its oscillating state, code 64
* start as benches/count.sp: CA released at 0 V, CB held by its reset, latch resolved;
* one 8-period window after 0.4 us of settling; the trim pins at their static drivers
.include spice/weavosc.spice
.include benches/trimdrv.spice
.param code=64 tsettle=0.4u tstop=2.13u

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}
* smooth high indicator of CLK, for the duty cycle over whole periods
bhi hi 0 v = 0.5*(1+tanh((v(clk)-0.5*v(vdd))/2m))

.tran 0.1n {tstop} 0 1n
.save v(clk) v(vdd) i(vdd) v(hi)

.control
run
meas tran vdd_v avg v(vdd) from=0 to=0.2u
let vhalf = vdd_v/2
meas tran t_r1 when v(clk)=$&vhalf rise=1 td=0.4u
meas tran t_r9 when v(clk)=$&vhalf rise=9 td=0.4u
let freq_mhz = 8/(t_r9 - t_r1)/1e6
meas tran hi_avg avg v(hi) from=$&t_r1 to=$&t_r9
let duty_pct = 100*hi_avg
meas tran i_avg avg i(vdd) from=$&t_r1 to=$&t_r9
let idd_ua = -1e6*i_avg
echo "duty_pct = $&duty_pct"
echo "freq_mhz = $&freq_mhz"
echo "idd_ua = $&idd_ua"
.endc
.end
