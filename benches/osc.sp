weavosc osc: whole macro at one trim code, frequency, duty cycle, supply current
* 100 ns supply ramp, 1.6 us settling, then 8 whole periods
.include spice/weavosc.spice
.include benches/trimdrv.spice
.param code=64

VDD vdd 0 PWL(0 0 100n {vdd})
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk weavosc
CL clk 0 50f
* trim pins through kit-sized drivers (design review DR-15)
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimpins c0={code} c1={code}
* the simulator's own temperature and the code, as node voltages (DR-8)
Btemp tsense 0 V = temper
Bcode csense 0 V = {code}
* smooth high indicator of CLK, for the duty cycle over whole periods
Bhi hi 0 V = 0.5*(1+tanh((v(clk)-0.5*v(vdd))/2m))

.tran 0.1n 3.6u 0 1n
.save v(clk) v(vdd) i(vdd) v(hi) v(tsense) v(csense) v(xdut.ca) v(xdut.cb) v(xdut.vth)

.control
run
meas tran vdd_v avg v(vdd) from=1u to=1.6u
let vhalf = vdd_v/2
* eight whole periods from the first rising edge after 1.6 us
meas tran t_r1 when v(clk)=$&vhalf rise=1 td=1.6u
meas tran t_r9 when v(clk)=$&vhalf rise=9 td=1.6u
let freq_mhz = 8/(t_r9 - t_r1)/1e6
meas tran hi_avg avg v(hi) from=$&t_r1 to=$&t_r9
let duty_pct = 100*hi_avg
meas tran i_avg avg i(vdd) from=$&t_r1 to=$&t_r9
let idd_ua = -1e6*i_avg
meas tran vth_avg avg v(xdut.vth) from=$&t_r1 to=$&t_r9
let vth_mv = 1e3*vth_avg
meas tran temp_c avg v(tsense) from=$&t_r1 to=$&t_r9
meas tran code avg v(csense) from=$&t_r1 to=$&t_r9
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "idd_ua = $&idd_ua"
echo "vth_mv = $&vth_mv"
echo "temp_c = $&temp_c"
echo "vdd_v = $&vdd_v"
echo "code = $&code"
* waveforms for the datasheet plot (make sim)
wrdata osc_wave.txt v(clk) v(xdut.ca) v(xdut.cb) v(xdut.vth)
.endc
.end
