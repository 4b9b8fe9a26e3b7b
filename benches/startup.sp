weavosc startup: the clock 5 us after a supply ramp, against its final frequency
* VDD from 0 to {vdd} in {tramp} (the rows run 1 us and 10 us)
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 tramp=1u

VDD vdd 0 PWL(0 0 {tramp} {vdd})
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
CL clk 0 50f
* trim pins through kit-sized drivers (design review DR-15)
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimpins c0={code} c1={code}
* the ramp time as a node voltage, for the measurement window
Btr trs 0 V = {tramp}

.tran 0.1n {tramp+9u} 0 1n
.save v(clk) v(vdd) v(trs) v(xdut.vth) v(xdut.ca)

.control
run
meas tran tramp_s find v(trs) at=0
let t_from = tramp_s + 5u
let t_end = tramp_s + 9u
let vhalf = 0.5*v(vdd)[length(v(vdd))-1]
* first whole periods from 5 us after the ramp
meas tran s_r1 when v(clk)=$&vhalf rise=1 td=$&t_from
meas tran s_r2 when v(clk)=$&vhalf rise=2 td=$&t_from
meas tran s_r3 when v(clk)=$&vhalf rise=3 td=$&t_from
meas tran s_r4 when v(clk)=$&vhalf rise=4 td=$&t_from
meas tran s_r5 when v(clk)=$&vhalf rise=5 td=$&t_from
* final frequency: eight whole periods from 1.8 us before the end
let t_last = t_end - 1.8u
meas tran e_r1 when v(clk)=$&vhalf rise=1 td=$&t_last
meas tran e_r9 when v(clk)=$&vhalf rise=9 td=$&t_last
let f_final = 8/(e_r9 - e_r1)
let e1 = abs(1/(s_r2 - s_r1)/f_final - 1)
let e2 = abs(1/(s_r3 - s_r2)/f_final - 1)
let e3 = abs(1/(s_r4 - s_r3)/f_final - 1)
let e4 = abs(1/(s_r5 - s_r4)/f_final - 1)
compose errs values $&e1 $&e2 $&e3 $&e4
let settle_error_pct = 100*vecmax(errs)
let f_final_mhz = f_final/1e6
let f_early_mhz = 1/(s_r2 - s_r1)/1e6
echo "settle_error_pct = $&settle_error_pct"
echo "f_final_mhz = $&f_final_mhz"
echo "f_early_mhz = $&f_early_mhz"
* the start's peaks, first edge and settling (weavosc/startup.py, DR-19); the datasheet's plot
wrdata startup_wave.txt v(vdd) v(clk) v(xdut.vth) v(xdut.ca)
.endc
.end
