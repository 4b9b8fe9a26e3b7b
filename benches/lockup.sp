weavosc lockup: the whole macro from both timing capacitors at VDD (DR-7)
* both caps held at VDD for the operating point, then released
* weavosc_en forced to its stopped state with EN high: stop asked (S high), timer empty (T at 0)
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64

VDD vdd 0 {vdd}
Xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
CL clk 0 50f
* trim pins through the kit-sized drivers' output resistance and capacitance (DR-15)
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)={vdd} v(xdut.cb)={vdd} v(xdut.xen.s)={vdd} v(xdut.xen.t)=0

* DR-12 reset leakage probe: CA of a second timing block at 0.45 V (the highest V_TH), RSTA low
XTL 0 la lb 0 0 weavosc_timing
VLA la 0 0.45
VLB lb 0 0

.tran 0.1n 9u 0 1n
.save v(clk) v(vdd) i(vla)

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
let caps_settle_error_pct = 100*vecmax(errs)
meas tran leak_a avg i(vla) from=8u to=9u
let reset_leak_na = -1e9*leak_a
let reset_leak_pct = 100*reset_leak_na/4000
echo "caps_settle_error_pct = $&caps_settle_error_pct"
echo "reset_leak_na = $&reset_leak_na"
echo "reset_leak_pct = $&reset_leak_pct"
.endc
.end
