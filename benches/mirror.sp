weavosc mirror bank: output currents, I_TH/I_CH ratio and saturation margins
* weavosc_mirror alone. The reference's two NMOS cascode sinks are ideal 2 uA sinks
* here. Point 1: ICHA, ICHB and ITH held at 0.20 V (V_TH at R_8); point 2: all three
* at 0.45 V (the highest V_TH allowed). Also ICHA at 0 V (cap in reset) for the
* output-conductance figure.
* Prints:
*   ich_ua, ith_ua, ratio_pct_err        at 0.20 V; I_CH = (I_CHA + I_CHB)/2,
*                                        ratio_pct_err = 100*(I_TH/I_CH - 1)
*   ich_ua_045, ith_ua_045, ratio_pct_err_045   the same at 0.45 V
*   ichab_pct      100*(I_CHA/I_CHB - 1) at 0.20 V (duty-cycle side)
*   ich_span_pct   100*(I_CHA(0 V) - I_CHA(0.45 V)) / I_CHA(0.20 V)
*   min_margin_mv  smallest V_SD - V_SDsat (PSP vdss) over the main units, the
*                  cascodes and the bias diode XB2, all outputs at 0.45 V
*                  (XB1 is a triode device by design and is not counted)
*   margin_main_mv      the same over the seven main units only
*   margin_casc_in_mv   the same for the input cascode XCR alone (V_SD = V_SG,main - X:
*                  the tightest device at fast; it sets only I_out/I_REF, not I_TH/I_CH)
*   vbp_mv, vbpc_mv   IREF and IREFC node voltages at 0.45 V: the reference's sinks
*                  need about 0.35 V

vdd   vdd 0 {vdd}
iref  iref  0 2u
irefc irefc 0 2u
vcha  cha 0 0.20
vchb  chb 0 0.20
vth   th  0 0.20

xmir vdd 0 iref irefc cha chb th vbp weavosc_mirror

.control
op
let ia2 = i(vcha)
let ib2 = i(vchb)
let it2 = i(vth)
let ich_ua = 1e6*(ia2 + ib2)/2
let ith_ua = 1e6*it2
let ratio_pct_err = 100*(ith_ua/ich_ua - 1)
let ichab_pct = 100*(ia2/ib2 - 1)
print ich_ua ith_ua ratio_pct_err ichab_pct

alter vcha dc = 0.45
alter vchb dc = 0.45
alter vth  dc = 0.45
op
let ia4 = i(vcha)
let ich_ua_045 = 1e6*(i(vcha) + i(vchb))/2
let ith_ua_045 = 1e6*i(vth)
let ratio_pct_err_045 = 100*(ith_ua_045/ich_ua_045 - 1)
print ich_ua_045 ith_ua_045 ratio_pct_err_045
let vbp_mv = 1000*v(iref)
let vbpc_mv = 1000*v(irefc)
print vbp_mv vbpc_mv

* saturation margins, all outputs at 0.45 V
let mn = 10
foreach d xmr xma1 xma2 xmb1 xmb2 xmt1 xmt2 xcr xca1 xca2 xcb1 xcb2 xct1 xct2 xb2
  let mg = abs(@n.xmir.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xmir.{$d}.nsg13_lv_pmos[vdss])
  if mg < mn
    let mn = mg
  end
end
let min_margin_mv = 1000*mn
let mm = 10
foreach d xmr xma1 xma2 xmb1 xmb2 xmt1 xmt2
  let mg = abs(@n.xmir.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xmir.{$d}.nsg13_lv_pmos[vdss])
  if mg < mm
    let mm = mg
  end
end
let margin_main_mv = 1000*mm
let margin_casc_in_mv = 1000*(abs(@n.xmir.xcr.nsg13_lv_pmos[vds]) - abs(@n.xmir.xcr.nsg13_lv_pmos[vdss]))
print min_margin_mv margin_main_mv margin_casc_in_mv

alter vcha dc = 0
op
let ich_span_pct = 100*(i(vcha) - op2.ia4)/op1.ia2
print ich_span_pct
.endc
.end
