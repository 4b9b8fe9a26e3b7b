weavosc lockup_en: EN pulses of 50 ns low while running and high while off; the clock recovers
* from the oscillating state: EN low for 50 ns at 0.4 us; low from 0.9 us (a stop); high for
* 50 ns at 1.5 us; high from 2 us (a start); every period from 5 us within 1% of the final
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk en weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd} v(xdut.xen.t)={vdd} v(xdut.xen.s)=0
ven en 0 PWL(0 {vdd} 0.4u {vdd} 0.401u 0 0.451u 0 0.452u {vdd} 0.9u {vdd} 0.901u 0
+ 1.5u 0 1.501u {vdd} 1.551u {vdd} 1.552u 0 2u 0 2.001u {vdd})

.tran 0.1n 7.4u 0 1n
.save v(clk) v(vdd) v(en)

.control
run
let vhalf = 0.5*v(vdd)[0]
* the low pulse while running: shortest high pulse around it
meas tran lp_f1 when v(clk)=$&vhalf fall=1 td=0.2u
meas tran lp_r2 when v(clk)=$&vhalf rise=1 td=lp_f1
meas tran lp_f2 when v(clk)=$&vhalf fall=1 td=lp_r2
meas tran lp_r3 when v(clk)=$&vhalf rise=1 td=lp_f2
meas tran lp_f3 when v(clk)=$&vhalf fall=1 td=lp_r3
meas tran lp_r4 when v(clk)=$&vhalf rise=1 td=lp_f3
* CLK while off, after the high pulse (1.6 to 2 us): near 0 if the pulse left it off
meas tran off_hi max v(clk) from=1.6u to=2u
* every period from 5 us against the last eight
meas tran s_r1 when v(clk)=$&vhalf rise=1 td=5u
meas tran s_r2 when v(clk)=$&vhalf rise=2 td=5u
meas tran s_r3 when v(clk)=$&vhalf rise=3 td=5u
meas tran s_r4 when v(clk)=$&vhalf rise=4 td=5u
meas tran s_r5 when v(clk)=$&vhalf rise=5 td=5u
meas tran e_r1 when v(clk)=$&vhalf rise=1 td=6u
meas tran e_r9 when v(clk)=$&vhalf rise=9 td=6u
let f_final = 8/(e_r9 - e_r1)
let e1 = abs(1/(s_r2 - s_r1)/f_final - 1)
let e2 = abs(1/(s_r3 - s_r2)/f_final - 1)
let e3 = abs(1/(s_r4 - s_r3)/f_final - 1)
let e4 = abs(1/(s_r5 - s_r4)/f_final - 1)
compose errs values $&e1 $&e2 $&e3 $&e4
let en_settle_error_pct = 100*vecmax(errs)
let p1 = lp_r2 - lp_f1
let p2 = lp_f2 - lp_r2
let p3 = lp_r3 - lp_f2
let p4 = lp_f3 - lp_r3
let p5 = lp_r4 - lp_f3
compose pul values $&p1 $&p2 $&p3 $&p4 $&p5
let lowpulse_min_pulse_pct = 100*vecmin(pul)*f_final
let off_after_high_pulse_v = off_hi
echo "en_settle_error_pct = $&en_settle_error_pct"
echo "lowpulse_min_pulse_pct = $&lowpulse_min_pulse_pct"
echo "off_after_high_pulse_v = $&off_after_high_pulse_v"
.endc
.end
