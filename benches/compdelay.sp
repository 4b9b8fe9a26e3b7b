* compdelay: comparator + latch delay at the real ramp, and the DR-2 headroom
* The bias is the macro's own: weavosc_ref and weavosc_mirror give the gate line IREF (so the
* delay follows I_REF over temperature, DR-3) and I_TH into weavosc_rtrim at
* {code} (default 0, the highest V_TH), whose VTH node is comparator A's INN.
* The bias chain settles for 1.5 us (V_TH behind its 2 pF filter) before the ramp.
* Comparator A's INP ramps at {slope} (3.5 V/us, I_CH / C_eff at tt) from 0 V;
* comparator B's INP is pulsed at the start to set the latch to "A charging".
* The latch drives the real reset switches (weavosc_timing, caps held by
* sources) and 50 fF on CLK.
* Prints:
*   vth_mv      V_TH at this code
*   td_ns       INP crossing INN to RSTA crossing VDD/2 (comparator + latch)
*   headroom_mv DR-2 rule at this V_TH, from the operating point with
*               INP = INN = V_TH: VDD - (V_TH + slope*td + V_SG,in + V_SD,sat,tail + 50 mV)
*   comp_idd_ua comparator A's supply current while the ramp is below INN
.param code=0
.param slope=3.5e6
.param t0=1.5u
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
.include spice/weavosc_ref.spice
.include benches/trimdrv.spice
XREF vdd 0 iref irefc weavosc_ref
XMIR vdd 0 iref irefc icha ichb inn weavosc_mirror
VCHA icha 0 0.2
VCHB ichb 0 0.2
XRT vdd 0 inn t0 t1 t2 t3 t4 t5 t6 weavosc_rtrim
* trim pins through kit-sized drivers (design review DR-15)
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimpins c0={code} c1={code}
VINA ina 0 PWL(0 0 {t0} 0 {t0 + 0.9/slope} 0.9)
VINB inb 0 PWL(0 0.6 5n 0.6 8n 0)
XCA vdda 0 ina inn sa iref weavosc_comp
XCB vdd 0 inb inn sb iref weavosc_comp
XL vdd 0 sa sb rsta rstb clk weavosc_latch
XTIM 0 ca cb rsta rstb weavosc_timing
VCA ca 0 0
VCB cb 0 0
CCLK clk 0 50f
.save v(ina) v(inn) v(sa) v(sb) v(rsta) v(rstb) v(clk) v(vdd) i(vdda) v(xca.tail)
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
* headroom at the balanced operating point, INP = INN = V_TH
alter vina dc=$&vth_v
op
let vsg_in = v(xca.tail) - v(inn)
let vsdsat = @n.xca.xmt1.nsg13_lv_pmos[vdss]
print vsg_in vsdsat
let headroom_mv = (v(vdd) - (v(inn) + 3.5e6*tran1.td_s + vsg_in + vsdsat + 0.05))*1000
print headroom_mv
.endc
.end
