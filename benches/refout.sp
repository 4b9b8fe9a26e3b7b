* refout: weavosc_ref output compliance (IREF swept 0.35 V .. VDD-0.35 V), I_REF and saturation margins
* IREFC is held at VDD-0.6 V (where the mirror bank's cascode-bias diode sits).
* Prints: iref_ua (at mid-sweep, VDD/2), iref_change_pct = 100*(max-min)/I(mid) over the sweep,
* and V_DS - V_DSsat in mV at the sweep's low end (IREF = 0.35 V) of M1, M2, M2C (core) and of
* the IREF sink's mirror device (sink_margin_mv) and cascode (sinkc_margin_mv).
* Also prints idd_ua (the block's VDD pin) and legs_total_ua (that plus both sinks' currents).
* V_DSsat is the PSP model's own saturation voltage (operating-point variable vdss), one
* expression from weak to strong inversion (here 105..170 mV on M2 at IC about 0.8, about
* 165 mV on M1 at IC about 3, at tt). V_DS - vdss > 0 is saturation; DR-5 wants >= 3 U_T on M2.
* These device probes need the schematic (signoff renumbers extracted devices: --schematic).

XREF vdd 0 iref irefc weavosc_ref
VDD vdd 0 {vdd}
VO iref 0 0.35
VC irefc 0 {vdd-0.6}

.control
* operating point at the sweep's low end: margins
op
let m1_margin_mv = 1000*(@n.xref.xcore.xm1.nsg13_lv_nmos[vds] - @n.xref.xcore.xm1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1000*(@n.xref.xcore.xm2.nsg13_lv_nmos[vds] - @n.xref.xcore.xm2.nsg13_lv_nmos[vdss])
let m2c_margin_mv = 1000*(@n.xref.xcore.xm2c.nsg13_lv_nmos[vds] - @n.xref.xcore.xm2c.nsg13_lv_nmos[vdss])
let sink_margin_mv = 1000*(@n.xref.xcore.xmo1.nsg13_lv_nmos[vds] - @n.xref.xcore.xmo1.nsg13_lv_nmos[vdss])
let sinkc_margin_mv = 1000*(@n.xref.xcore.xmo1c.nsg13_lv_nmos[vds] - @n.xref.xcore.xmo1c.nsg13_lv_nmos[vdss])
print m1_margin_mv
print m2_margin_mv
print m2c_margin_mv
print sink_margin_mv
print sinkc_margin_mv
* supply: the block's own VDD pin, and with the two sinks' currents (6 legs, budget 12 uA)
let idd_ua = -i(VDD)*1e6
let legs_total_ua = (-i(VDD) - i(VO) - i(VC))*1e6
print idd_ua
print legs_total_ua
let vhi = v(vdd) - 0.35
let vmid = v(vdd)/2
set vhi = "$&vhi"
set vmid = "$&vmid"
* DC sweep of the IREF node
dc VO 0.35 $vhi 0.005
let iout = -i(VO)
meas dc iref_mid find iout at=$vmid
let iref_ua = iref_mid*1e6
let iref_change_pct = 100*(vecmax(iout) - vecmin(iout))/iref_mid
print iref_ua
print iref_change_pct
.endc
.end
