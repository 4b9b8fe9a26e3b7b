weavosc headroom_bias: the macro's DC bias at code 0, for the headroom_x bench (DR-38)
* the reference, the bank and weavosc_rtrim as drawn, as the macro wires them
* legs A and B held at V_TH: I_CH as the bank gives it at the decision
.include spice/weavosc_ref.spice
VDD vdd 0 {vdd}
XREF vdd 0 irefr irefc 0 vdd weavosc_ref
* I_REF, sunk from the bank's input leg
VIR iref irefr 0
XMIR vdd 0 iref irefc icha ichb ith weavosc_mirror
VITH ith vth 0
* code 0: every bypass open, the highest V_TH
XRT vdd 0 vth 0 0 0 0 0 0 0 weavosc_rtrim
ECA icha 0 vth 0 1
ECB ichb 0 vth 0 1
btemp tsense 0 v = temper

.control
op
let iref_ua = i(vir)*1e6
let ich_ua = i(eca)*1e6
let ith_ua = i(vith)*1e6
let vth_mv = v(vth)*1000
let vbp_macro_mv = v(iref)*1000
let irefc_mv = v(irefc)*1000
let temp_c = v(tsense)
let vdd_v = v(vdd)
print iref_ua ich_ua ith_ua vth_mv vbp_macro_mv irefc_mv temp_c vdd_v
.endc
.end
