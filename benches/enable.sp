weavosc enable: EN's fall at one phase of the period, from the oscillating state; optionally EN's rise from the off state
* EN falls dly after the first CLK rise (edge = 1) or fall (edge = 0) from tarm (DR-26, DR-29)
* ton > 0: EN rises again at ton, a start from the off state that the stop left (DR-25)
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 edge=1 dly=0 tarm=0.3u ton=0 tstop=0.9u

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk en weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
* the oscillating state as in count; weavosc_en running (timer charged, no stop asked)
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd} v(xdut.xen.t)={vdd} v(xdut.xen.s)=0

* EN's source: an armed edge detector on CLK (l1, l2: 1 V/ns ramps that stay), then a delay line
bl1 0 l1 i = (time > {tarm} && ({edge} > 0.5 ? v(clk) < 0.3*{vdd} : v(clk) > 0.7*{vdd}) && v(l1) < 1) ? 1m : 0
cl1 l1 0 1p
rl1 l1 0 1g
bl2 0 l2 i = (v(l1) > 0.5 && ({edge} > 0.5 ? v(clk) > 0.5*{vdd} : v(clk) < 0.5*{vdd}) && v(l2) < 1) ? 1m : 0
cl2 l2 0 1p
rl2 l2 0 1g
bdr l2b 0 v = min(max(v(l2), 0), 1)
tdl l2b 0 l2d 0 z0=1k td={dly + 10p}
rdl l2d 0 1k
ben en 0 v = {vdd}*(1 - v(l2d)*(1 - ({ton} > 0 ? min(max((time - {ton})/1n, 0), 1) : 0)))
bwin wsense 0 v = {ton}

.tran 0.1n {tstop} 0 1n
.save v(clk) v(en) v(vdd) v(wsense) v(xdut.vth) v(xdut.pd) v(xdut.hold)

.control
run
meas tran vdd_v avg v(vdd) from=0 to=0.1u
echo "vdd_v = $&vdd_v"
wrdata enable_wave.txt v(clk) v(en) v(xdut.vth) v(xdut.pd) v(xdut.hold)
.endc
.end
