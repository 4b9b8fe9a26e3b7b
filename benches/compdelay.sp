weavosc compdelay: comparator and latch delay at the real ramp, and the DR-2 headroom
* the macro's own bias chain (DR-3); V_TH from weavosc_rtrim at {code}, 0 = highest
* the ramp starts after 1.5 us of bias settling (V_TH behind its 2 pF filter)
.param code=0
.param slope=3.5e6
.param t0=1.5u
VDD vdd 0 {vdd}
* the comparators' supply, for the active comparator's current (its tail is both comparators' units)
VDDA vdda 0 {vdd}
.include spice/weavosc_wires.spice
.include benches/trimdrv.spice
.include benches/replica.spice
XREF vdd 0 iref irefc 0 vdd weavosc_ref
XMIR vdd 0 iref irefc icha ichb inn weavosc_mirror
VCHA icha 0 0.2
VCHB ichb 0 0.2
XRT vdd 0 inn t0 t1 t2 t3 t4 t5 t6 weavosc_rtrim
* trim pins through the kit-sized drivers' output resistance and capacitance (DR-15)
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
* A ramps at {slope} (I_CH / C_eff at tt); B's pulse sets the latch to A charging
VINA ina 0 PWL(0 0 {t0} 0 {t0 + 0.9/slope} 0.9)
VINB inb 0 PWL(0 0.6 5n 0.6 8n 0)
* A and B as in the top: the held one's tail units steer into the active one's tail
XCA vdda 0 ina inn sa iref 0 rsta rstb ta tb weavosc_comp
XCB vdda 0 inb inn sb iref 0 rstb rsta tb ta weavosc_comp
* for the headroom rule: a pair at balance, INP = INN = V_TH, with its partner's units in its
* tail (resets fixed, so the latch's state at the operating point does not matter)
XBAL vddb 0 inn inn obal iref 0 0 vddb tbal tbal2 weavosc_comp
XBAL2 vddb 0 0 inn obal2 iref 0 vddb 0 tbal2 tbal weavosc_comp
VDDB vddb 0 {vdd}
* V_SDsat of a tail unit from a replica on its nets (DR-18)
xrt1 tbal iref vddb vddb pcopy w=2.25u l=2u ng=1 ; replica of weavosc_comp XMT1
XL vdd 0 sa sb rsta rstb clk weavosc_latch
XTIM 0 ca cb rsta rstb weavosc_timing
VCA ca 0 0
VCB cb 0 0
CCLK clk 0 50f
* the top's wiring on these nets (DR-27)
xloads vdd 0 t0 t1 t2 t3 t4 t5 t6 clk vdd iref irefc 0 vdd ina inb inn rsta rstb sa 0 ta tb sb weavosc_loads
* the ramp's slope as a node, for the headroom rule
bslope ssense 0 v = {slope}
.save v(ina) v(inn) v(sa) v(sb) v(rsta) v(rstb) v(clk) v(vdd) i(vdda) v(tbal) v(xbal.d1) v(ssense)
.control
tran 0.1n 1.7u 0 0.2n
let vh = v(vdd)[0]/2
meas tran vth_v find v(inn) at=1.45u
let vth_mv = vth_v*1000
meas tran t_in  when v(ina)=v(inn) cross=1 td=1.45u
meas tran t_rst when v(rsta)=$&vh rise=1
meas tran ia_avg avg i(vdda) from=1.35u to=1.45u
let td_ns = (t_rst - t_in)*1e9
let td_s = td_ns*1e-9
let comp_idd_ua = -ia_avg*1e6
print vth_mv td_ns comp_idd_ua
* headroom at the balanced operating point: the tail unit's V_SDsat and its steering switch's drop
op
let vsg_in = v(tbal) - v(inn)
let vsdsat = @n.xrt1.xr.nsg13_lv_pmos[vdss]
let vsw = v(xbal.d1) - v(tbal)
print vsg_in vsdsat vsw
let headroom_mv = (v(vdd) - (v(inn) + v(ssense)*tran1.td_s + vsg_in + vsdsat + vsw + 0.05))*1000
print headroom_mv
.endc
.end
