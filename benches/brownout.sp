weavosc brownout: the supply dips and comes back with EN tied to VDD, from the oscillating state or a saved one
* a run starts as in count (DR-17), weavosc_en running (timer charged, no stop asked); a run
* continued from an earlier one's end gets that run's node state (brownout_state.ic) appended by
* the bench, whose .ic lines override these (the last .ic of a node wins)
* VDD: v0 at the start, from tdip down to level in tfall, held to tup, back to {vdd} in tret
* (DR-31, DR-40); the trim pins' drivers are on the same supply, as a core register would be
* the run ends at tstop, or tafter after the first CLK rise after tsnap
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 v0={vdd} tdip=1 tfall=0.1u level=0 tup=2 tret=1u
.param tsnap=1 tafter=20n tstop=0.9u tmax=1n

vdd vdd 0 PWL(0 {v0} {tdip} {v0} {tdip+tfall} {level} {tup} {level} {tup+tret} {vdd})
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd} v(xdut.xen.t)={vdd} v(xdut.xen.s)=0

* the run's end: s1 arms while CLK is low after tsnap, s2 ramps (1 V/ns) from the next CLK rise,
* and the run stops tafter later (a prefix's quiet instant, a start seen to its first periods)
bs1 0 s1 i = (time > {tsnap} && v(clk) < 0.3*v(vdd) && v(s1) < 1) ? 1m : 0
cs1 s1 0 1p
rs1 s1 0 1g
bs2 0 s2 i = (v(s1) > 0.5 && (v(clk) > 0.5*v(vdd) || v(s2) > 0.5) && v(s2) < 1e4) ? 1m : 0
cs2 s2 0 1p
rs2 s2 0 1t
bend endf 0 v = v(s2) > {tafter}*1e9 ? 1 : 0

.tran 0.1n {tstop} 0 {tmax}
.save v(clk) v(vdd) v(endf) v(xdut.vth) v(xdut.hold) v(xdut.xen.t) v(xdut.xen.done)

.control
stop when v(endf) > 0.5
run
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
wrdata brownout_wave.txt v(clk) v(vdd) v(xdut.vth) v(xdut.hold) v(xdut.xen.t) v(xdut.xen.done)
wrnodev brownout_state.ic
.endc
.end
