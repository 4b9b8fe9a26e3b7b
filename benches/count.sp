weavosc count: the macro from its oscillating state, one 4-period count
* start as in steady oscillation (DR-17): CA released at 0 V, CB held by its reset, latch resolved
* tsettle is what the settle bench measures from this same start; tlate > 0 adds a late count
* the osc bench runs this deck too (DR-20), with wave = 1 for the plot of make sim
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 tsettle=0.6u tstop=1.7u tlate=0 wave=0

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}
* temperature, code and windows as nodes, read back (design review DR-8)
btemp tsense 0 v = temper
bcode csense 0 v = {code}
bset wsense 0 v = {tsettle}
blate lsense 0 v = {tlate}
bwave wsel 0 v = {wave}
* smooth high indicator of CLK, for the duty cycle over whole periods
bhi hi 0 v = 0.5*(1+tanh((v(clk)-0.5*v(vdd))/2m))

.tran 0.1n {tstop} 0 1n
.save v(clk) v(vdd) i(vdd) v(tsense) v(csense) v(wsense) v(lsense) v(wsel) v(hi) v(xdut.ca) v(xdut.cb) v(xdut.vth)

.control
run
meas tran vdd_v avg v(vdd) from=0 to=0.2u
meas tran temp_c avg v(tsense) from=0 to=0.2u
meas tran code avg v(csense) from=0 to=0.2u
let vhalf = vdd_v/2
let ts = v(wsense)[0]
meas tran t_r1 when v(clk)=$&vhalf rise=1 td=$&ts
meas tran t_r5 when v(clk)=$&vhalf rise=5 td=$&ts
let freq_mhz = 4/(t_r5 - t_r1)/1e6
meas tran hi_avg avg v(hi) from=$&t_r1 to=$&t_r5
let duty_pct = 100*hi_avg
meas tran i_avg avg i(vdd) from=$&t_r1 to=$&t_r5
let idd_ua = -1e6*i_avg
meas tran vth_avg avg v(xdut.vth) from=$&t_r1 to=$&t_r5
let vth_mv = 1e3*vth_avg
* V_TH's kick at the decision (DR-39): V_TH where CA crosses it, less its average (the DC value,
* since the comparators couple into the filter only through capacitance), over four decisions
meas tran k_t1 when v(xdut.ca)=v(xdut.vth) rise=1 td=$&t_r1
meas tran k_t2 when v(xdut.ca)=v(xdut.vth) rise=2 td=$&t_r1
meas tran k_t3 when v(xdut.ca)=v(xdut.vth) rise=3 td=$&t_r1
meas tran k_t4 when v(xdut.ca)=v(xdut.vth) rise=4 td=$&t_r1
meas tran k_v1 find v(xdut.vth) at=$&k_t1
meas tran k_v2 find v(xdut.vth) at=$&k_t2
meas tran k_v3 find v(xdut.vth) at=$&k_t3
meas tran k_v4 find v(xdut.vth) at=$&k_t4
let vth_kick_mv = 1e3*((k_v1 + k_v2 + k_v3 + k_v4)/4 - vth_avg)
echo "vth_kick_mv = $&vth_kick_mv"
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "idd_ua = $&idd_ua"
echo "vth_mv = $&vth_mv"
echo "temp_c = $&temp_c"
echo "vdd_v = $&vdd_v"
echo "code = $&code"
let tl = v(lsense)[0]
if tl > 0
  meas tran l_r1 when v(clk)=$&vhalf rise=1 td=$&tl
  meas tran l_r17 when v(clk)=$&vhalf rise=17 td=$&tl
  let freq_late_mhz = 16/(l_r17 - l_r1)/1e6
  echo "freq_late_mhz = $&freq_late_mhz"
end
if v(wsel)[0] > 0
  wrdata osc_wave.txt v(clk) v(xdut.ca) v(xdut.cb) v(xdut.vth)
end
.endc
.end
