weavosc model_ramp: ramps and decision delay for the real-number model
* the macro with R_T replaced by its DC threshold {vth}: the real charging legs,
* the loaded nodes and the comparators at the real slope
* start as in steady oscillation (DR-17), measured after {tsettle}
.include spice/weavosc_wires.spice
.param vth=0.2 tsettle=0.4u tstop=1.2u
vdd vdd 0 {vdd}
xref vdd 0 iref irefc 0 vdd weavosc_ref
xmir vdd 0 iref irefc ca cb ithl weavosc_mirror
* the threshold leg into a source at V_TH
vthl ithl 0 {vth}
vth vth 0 {vth}
xtim 0 ca cb rsta rstb weavosc_timing
xcmpa vdd 0 ca vth sa iref 0 rsta rstb ta tb weavosc_comp
xcmpb vdd 0 cb vth sb iref 0 rstb rsta tb ta weavosc_comp
xlat vdd 0 sa sb rsta rstb clk weavosc_latch
cl clk 0 50f
* the top's wiring on these nets (DR-27), as every whole-circuit deck has it
xloads vdd 0 0 0 0 0 0 0 0 clk vdd iref irefc 0 vdd ca cb vth rsta rstb sa 0 ta tb sb weavosc_loads
.ic v(ca)=0 v(cb)=0 v(xlat.q)=0 v(xlat.qb)={vdd}
bset wsense 0 v = {tsettle}
.tran 0.1n {tstop} 0 1n
.save v(ca) v(cb) v(vth) v(rstb) v(vdd) v(wsense)
.control
run
let ts = v(wsense)[0]
let vt = v(vth)[0]
let v20 = 0.2*vt
let v80 = 0.8*vt
* after the settling: A decides, then B ramps and decides, A ramps, B ramps
meas tran across when v(ca)=$&vt rise=1 td=$&ts
meas tran b20 when v(cb)=$&v20 rise=1 td=$&across
meas tran b80 when v(cb)=$&v80 rise=1 td=$&across
meas tran bcross when v(cb)=$&vt rise=1 td=$&across
meas tran a20 when v(ca)=$&v20 rise=1 td=$&bcross
meas tran a80 when v(ca)=$&v80 rise=1 td=$&bcross
meas tran across2 when v(ca)=$&vt rise=1 td=$&bcross
meas tran c20 when v(cb)=$&v20 rise=1 td=$&across2
meas tran c80 when v(cb)=$&v80 rise=1 td=$&across2
let vh = v(vdd)[0]/2
meas tran trstb when v(rstb)=$&vh fall=1 td=$&across
let slope_a = 0.6*vt/(a80 - a20)
let slope_b = 0.6*vt/(b80 - b20)
let slope_c = 0.6*vt/(c80 - c20)
* each ramp as its 20..80% line: it leaves 0 V (the reset level) and meets V_TH
let b_end = b80 + 0.2*vt/slope_b
let a_start = a20 - v20/slope_a
let a_end = a80 + 0.2*vt/slope_a
let c_start = c20 - v20/slope_c
* decision delay: one line meeting V_TH to the next line leaving 0 V
let td_b = a_start - b_end
let td_a = c_start - a_end
let period = across2 - across
* the same delay taken at the node: V(CA) crossing V_TH to the reset edge
let td_edge = trstb - across
echo "slope_a = $&slope_a"
echo "slope_b = $&slope_b"
echo "td_a = $&td_a"
echo "td_b = $&td_b"
echo "td_edge = $&td_edge"
echo "period = $&period"
echo "vth_v = $&vt"
.endc
.end
