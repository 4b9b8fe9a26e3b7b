weavosc enable: EN falls, returns or toggles at set times or CLK edges, from the oscillating state or a saved one
* a run starts as in count (DR-17), weavosc_en running (timer charged, no stop asked); a run
* continued from an earlier one's end gets that run's node state (enable_state.ic) appended by
* the bench, whose .ic lines override these (the last .ic of a node wins)
* EN: e0 at the start, falls at tfall, rises at tback (1 ns edges); from ttog ntog high pulses of
* half of ptog each ptog; with dret >= 0 it rises dret after the first CLK fall after tarm (DR-30)
* the run ends at tstop, or tafter after the first CLK rise after tsnap
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.param code=64 e0=1 tfall=1 tback=2 ttog=1 ptog=117n ntog=9 dret=-1 tarm=0
.param tsnap=1 tafter=20n tstop=0.9u tmax=1n

vdd vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 clk en weavosc
cl clk 0 50f
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd} v(xdut.xen.t)={vdd} v(xdut.xen.s)=0

* EN's timed part: a fall and a rise, and the toggling (pulse sources, so their corners are time points)
vep enp 0 PWL(0 {e0*vdd} {tfall} {e0*vdd} {tfall+1n} 0 {tback} 0 {tback+1n} {vdd})
vtg entg 0 PULSE(0 {vdd} {ttog} 1n 1n {ptog/2-1n} {ptog} {ntog})
* the return on CLK's fall: r1 arms while CLK is high, r2 ramps from its fall (10 V/ns, then
* stays), so EN is back 0.05 ns after dret: the sweep's window can be 1 ns wide (DR-30)
br1 0 r1 i = (time > {tarm} && {dret} >= 0 && v(clk) > 0.7*{vdd} && v(r1) < 1) ? 1m : 0
cr1 r1 0 1p
rr1 r1 0 1g
br2 0 r2 i = (v(r1) > 0.5 && v(clk) < 0.5*{vdd} && v(r2) < 1) ? 10m : 0
cr2 r2 0 1p
rr2 r2 0 1g
bdr r2b 0 v = min(max(v(r2), 0), 1)
tdl r2b 0 r2d 0 z0=1k td={max(dret, 0) + 10p}
rdl r2d 0 1k
ben en 0 v = max(max(v(enp), v(entg)), {vdd}*v(r2d))

* the run's end: s1 arms while CLK is low after tsnap, s2 ramps (1 V/ns) from the next CLK rise,
* and the run stops tafter later (a prefix's quiet instant, a start seen to its first periods)
bs1 0 s1 i = (time > {tsnap} && v(clk) < 0.3*{vdd} && v(s1) < 1) ? 1m : 0
cs1 s1 0 1p
rs1 s1 0 1g
bs2 0 s2 i = (v(s1) > 0.5 && (v(clk) > 0.5*{vdd} || v(s2) > 0.5) && v(s2) < 1e4) ? 1m : 0
cs2 s2 0 1p
rs2 s2 0 1t
bend endf 0 v = v(s2) > {tafter}*1e9 ? 1 : 0

.tran 0.1n {tstop} 0 {tmax}
.save v(clk) v(en) v(vdd) v(endf) v(xdut.vth) v(xdut.pd) v(xdut.hold) v(xdut.xen.t) v(xdut.xen.done)

.control
stop when v(endf) > 0.5
run
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
wrdata enable_wave.txt v(clk) v(en) v(xdut.vth) v(xdut.pd) v(xdut.hold) v(xdut.xen.t) v(xdut.xen.done)
wrnodev enable_state.ic
.endc
.end
