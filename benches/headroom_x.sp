weavosc headroom_x: comparator A, its latch and its capacitor at DR-2's worst crossing (DR-38)
* iref, irefc, ich and ith: the macro's own, from benches/headroom_bias.sp on the same header
* unit_*, casc_*: the bank's unit main and cascode (weavosc_mirror XMR, XCR); the tail is made of units
* probed: the balanced pair's tail (a port, tbx) and its tail unit's drain (xb.d1, named by LVS
* from the schematic's D1): the steering switch's drop counts in the headroom
.include spice/weavosc_wires.spice
.include benches/replica.spice
.param iref=2u irefc=0.3 ich=4u ith=4u unit_w=3u unit_l=2u unit_ng=1 casc_w=10u casc_l=0.5u casc_ng=2 tstop=300n
VDD vdd 0 {vdd}
* VBP: the bank's input leg at the bank's current, its cascode's gate at the macro's IREFC
IBP vbp 0 {iref}
XMR nr vbp vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ng={unit_ng}
XCR vbp vbpc nr vdd sg13_lv_pmos w={casc_w} l={casc_l} ng={casc_ng}
VBPC vbpc 0 {irefc}
* INN: V_TH on weavosc_rtrim as drawn at code 0, with its 2 pF filter, fed the bank's I_TH
ITH 0 inn {ith}
XRT vdd 0 inn 0 0 0 0 0 0 0 weavosc_rtrim
* INP: CA as drawn, loaded by the comparator, charged by I_CH from 20 ns with its reset open
ICH 0 ina PWL(0 0 20n 0 21n {ich})
XTIM 0 ina cb rsta rstb weavosc_timing
.ic v(ina)=0
* B's output sets the latch to A charging, as the period before left it
VSB sb 0 PWL(0 {vdd} 5n {vdd} 6n 0)
* A active, B held: B's tail units steer into A's tail, as in the macro
XC vdd 0 ina inn sa vbp 0 rsta rstb ta tb weavosc_comp
XD vdd 0 0 inn sbx vbp 0 rstb rsta tb ta weavosc_comp
XL vdd 0 sa sb rsta rstb clk weavosc_latch
CCLK clk 0 50f
* a second comparator at balance, INP = INN = V_TH (B's INN on the V_TH node): V_SG of the pair
XB vdd 0 inn inn outb vbp 0 0 vdd tbx tbx2 weavosc_comp
* its partner, held, steers its units into XB's tail
XB2 vdd 0 0 inn outb2 vbp 0 vdd 0 tbx2 tbx weavosc_comp
* V_SDsat of the tail: a bank unit on the tail's nets (DR-18); the tail units are three quarters
* of a bank unit at the same V_SG, so their V_SDsat is the same
xrt tbx vbp vdd vdd pcopy w={unit_w} l={unit_l} ng={unit_ng}
* the top's wiring on these nets (DR-27)
xloads vdd 0 0 0 0 0 0 0 0 clk vdd vbp vbpc 0 vdd ina cb inn rsta rstb sa 0 ta tb sb weavosc_loads
btemp tsense 0 v = temper

.tran 0.1n {tstop} 0 0.1n
.save v(ina) v(inn) v(sa) v(rsta) v(vdd) v(vbp) v(tsense) v(tbx) v(xb.d1)

.control
run
meas tran vdd_v avg v(vdd) from=0 to=20n
meas tran temp_c avg v(tsense) from=0 to=20n
let vh = vdd_v/2
meas tran t_in when v(ina)=v(inn) cross=1
meas tran t_rst when v(rsta)=$&vh rise=1
let td_ns = (t_rst - t_in)*1e9
* the ramp's slope at the crossing: its chord over the last 10 ns before it
let t_a = t_in - 10n
meas tran v_a find v(ina) at=$&t_a
meas tran v_in find v(ina) at=$&t_in
let slope_v_us = (v_in - v_a)/10n/1e6
print td_ns slope_v_us
* the pair at balance
op
let vsg_in_mv = (v(tbx) - v(inn))*1000
let vsw_mv = (v(xb.d1) - v(tbx))*1000
let vsdsat_mv = @n.xrt.xr.nsg13_lv_pmos[vdss]*1000
let vbp_mv = v(vbp)*1000
let vth_mv = v(inn)*1000
let headroom_mv = (v(vdd) - (v(inn) + tran1.slope_v_us*1e6*tran1.td_ns*1e-9 + vsg_in_mv/1000 + vsdsat_mv/1000 + vsw_mv/1000 + 0.05))*1000
print vsg_in_mv vsdsat_mv vsw_mv vbp_mv vth_mv headroom_mv
let temp_c = tran1.temp_c
let vdd_v = tran1.vdd_v
print temp_c vdd_v
.endc
.end
