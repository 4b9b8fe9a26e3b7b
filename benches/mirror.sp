weavosc mirror: the bias chain (reference and mirror bank), output currents and saturation margins
* V_DSsat from replicas outside the cells, driven from their nets by unit-gain sources (DR-18)

.include spice/weavosc_ref.spice

.include benches/replica.spice

vdd   vdd 0 {vdd}
xref  vdd 0 iref irefc 0 vdd weavosc_ref
xmir  vdd 0 iref irefc cha chb th weavosc_mirror
* outputs at 0.20 V (V_TH at R_8), then 0.45 V (the highest V_TH allowed)
vcha  cha 0 0.20
vchb  chb 0 0.20
vth   th  0 0.20
* the simulator's temperature as a node, for 3 U_T
btemp tsense 0 v = temper

* mirror mains, cascodes and the cascode-bias replica XB2 (XB1 is in triode by design)
xpmr  xmir.nr  iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMR
xpma1 xmir.na1 iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMA1
xpma2 xmir.na2 iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMA2
xpmb1 xmir.nb1 iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMB1
xpmb2 xmir.nb2 iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMB2
xpmt1 xmir.nt1 iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMT1
xpmt2 xmir.nt2 iref  vdd      vdd pcopy w=3u  l=2u   ng=1 ; replica of weavosc_mirror XMT2
xpcr  iref     irefc xmir.nr  vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCR
xpca1 cha      irefc xmir.na1 vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCA1
xpca2 cha      irefc xmir.na2 vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCA2
xpcb1 chb      irefc xmir.nb1 vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCB1
xpcb2 chb      irefc xmir.nb2 vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCB2
xpct1 th       irefc xmir.nt1 vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCT1
xpct2 th       irefc xmir.nt2 vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XCT2
xpb2  irefc    irefc xmir.nbc vdd pcopy w=10u l=0.5u ng=2 ; replica of weavosc_mirror XB2
* the reference's two sinks, at the levels the bank holds them
xnmo1  xref.xcore.o1 xref.vgn        0             0 ncopy w=3u  l=5u ng=5 ; replica of weavosc_ref_core XMO1
xnmo1c iref          xref.xcore.vnc  xref.xcore.o1 0 ncopy w=12u l=5u ng=1 ; replica of weavosc_ref_core XMO1C
xnmo2  irefc         xref.vgn        0             0 ncopy w=3u  l=5u ng=5 ; replica of weavosc_ref_core XMO2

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

* margins in mV, outputs at 0.45 V; 3 U_T at this temperature for comparison
let ut3_mv = 3*1000*1.380649e-23*(v(tsense) + 273.15)/1.602176634e-19
let mn = 10
foreach d xpmr xpma1 xpma2 xpmb1 xpmb2 xpmt1 xpmt2
  let mg = abs(@n.{$d}.xr.nsg13_lv_pmos[vds]) - abs(@n.{$d}.xr.nsg13_lv_pmos[vdss])
  if mg < mn
    let mn = mg
  end
end
let margin_main_mv = 1000*mn
let mc = 10
foreach d xpca1 xpca2 xpcb1 xpcb2 xpct1 xpct2 xpb2
  let mg = abs(@n.{$d}.xr.nsg13_lv_pmos[vds]) - abs(@n.{$d}.xr.nsg13_lv_pmos[vdss])
  if mg < mc
    let mc = mg
  end
end
let margin_casc_mv = 1000*mc
let margin_casc_in_mv = 1000*(abs(@n.xpcr.xr.nsg13_lv_pmos[vds]) - abs(@n.xpcr.xr.nsg13_lv_pmos[vdss]))
let sink1_mv = 1000*(@n.xnmo1.xr.nsg13_lv_nmos[vds] - @n.xnmo1.xr.nsg13_lv_nmos[vdss])
let sink1c_mv = 1000*(@n.xnmo1c.xr.nsg13_lv_nmos[vds] - @n.xnmo1c.xr.nsg13_lv_nmos[vdss])
let sink2_mv = 1000*(@n.xnmo2.xr.nsg13_lv_nmos[vds] - @n.xnmo2.xr.nsg13_lv_nmos[vdss])
* 3 U_T on every device that sets a ratio or a bias (DR-14); the input cascode
* XCR is printed apart: the ratio does not follow it (design notes)
let margin_sink_mv = sink1_mv
if sink1c_mv < margin_sink_mv
  let margin_sink_mv = sink1c_mv
end
if sink2_mv < margin_sink_mv
  let margin_sink_mv = sink2_mv
end
let min_margin_mv = margin_main_mv
if margin_casc_mv < min_margin_mv
  let min_margin_mv = margin_casc_mv
end
if margin_sink_mv < min_margin_mv
  let min_margin_mv = margin_sink_mv
end
let min_margin_ut3_mv = min_margin_mv - ut3_mv
print ut3_mv margin_main_mv margin_casc_mv margin_casc_in_mv
print sink1_mv sink1c_mv sink2_mv
print min_margin_ut3_mv

alter vcha dc = 0
op
let ich_span_pct = 100*(i(vcha) - op2.ia4)/op1.ia2
print ich_span_pct
.endc
.end
