weavosc refout: reference output compliance, IREF swept from 0.35 V to VDD - 0.35 V
* IREFC held at VDD - 0.6 V, where the bank's cascode-bias diode sits
* margins V_DS - V_DSsat at the sweep's low end from replicas driven from the cell's nets (DR-18)
.include spice/weavosc_ref.spice

.include benches/replica.spice

xref vdd 0 iref irefc 0 vdd weavosc_ref
vdd vdd 0 {vdd}
vo iref 0 0.35
vc irefc 0 {vdd-0.6}
btemp tsense 0 v = temper

* replicas of M1, M2, M2C and the IREF sink (XMO1, XMO1C)
xr1   xref.xcore.d1 xref.vgn       0             0 ncopy w=3u  l=5u ng=5 ; replica of weavosc_ref_core XM1
xr2   xref.xcore.d2 xref.vgn       xref.xcore.s2 0 ncopy w=12u l=5u ng=20 ; replica of weavosc_ref_core XM2
xr2c  xref.xcore.vgp xref.xcore.vnc xref.xcore.d2 0 ncopy w=18u l=5u ng=1 ; replica of weavosc_ref_core XM2C
xro1  xref.xcore.o1 xref.vgn       0             0 ncopy w=3u  l=5u ng=5 ; replica of weavosc_ref_core XMO1
xro1c iref          xref.xcore.vnc xref.xcore.o1 0 ncopy w=12u l=5u ng=1 ; replica of weavosc_ref_core XMO1C
* the PMOS mirror's mains MP1..MP3 and the cascode MP3C (MP1C's and MP2C's drains
* are the loop's own nodes)
xrp1  xref.xcore.p1 xref.xcore.vgp vdd vdd pcopy w=8u l=2u ng=4 ; replica of weavosc_ref_core XMP1
xrp2  xref.xcore.p2 xref.xcore.vgp vdd vdd pcopy w=8u l=2u ng=4 ; replica of weavosc_ref_core XMP2
xrp3  xref.xcore.p3 xref.xcore.vgp vdd vdd pcopy w=8u l=2u ng=4 ; replica of weavosc_ref_core XMP3
xrp3c xref.xcore.vnc xref.xcore.vpc xref.xcore.p3 vdd pcopy w=16u l=1u ng=4 ; replica of weavosc_ref_core XMP3C

.control
op
let m1_margin_mv = 1000*(@n.xr1.xr.nsg13_lv_nmos[vds] - @n.xr1.xr.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1000*(@n.xr2.xr.nsg13_lv_nmos[vds] - @n.xr2.xr.nsg13_lv_nmos[vdss])
let m2c_margin_mv = 1000*(@n.xr2c.xr.nsg13_lv_nmos[vds] - @n.xr2c.xr.nsg13_lv_nmos[vdss])
let sink_margin_mv = 1000*(@n.xro1.xr.nsg13_lv_nmos[vds] - @n.xro1.xr.nsg13_lv_nmos[vdss])
let sinkc_margin_mv = 1000*(@n.xro1c.xr.nsg13_lv_nmos[vds] - @n.xro1c.xr.nsg13_lv_nmos[vdss])
let mp_margin_mv = 10000
foreach d xrp1 xrp2 xrp3
  let mg = 1000*(abs(@n.{$d}.xr.nsg13_lv_pmos[vds]) - abs(@n.{$d}.xr.nsg13_lv_pmos[vdss]))
  if mg < mp_margin_mv
    let mp_margin_mv = mg
  end
end
let mp3c_margin_mv = 1000*(abs(@n.xrp3c.xr.nsg13_lv_pmos[vds]) - abs(@n.xrp3c.xr.nsg13_lv_pmos[vdss]))
print m1_margin_mv m2_margin_mv m2c_margin_mv sink_margin_mv sinkc_margin_mv mp_margin_mv mp3c_margin_mv
* 3 U_T on M2 and MP1..MP3 (DR-5, DR-14); M1 and the sink at this 0.35 V end are
* printed apart (design notes)
let ut3_mv = 3*1000*1.380649e-23*(v(tsense) + 273.15)/1.602176634e-19
let core_margin_ut3_mv = m2_margin_mv - ut3_mv
if mp_margin_mv - ut3_mv < core_margin_ut3_mv
  let core_margin_ut3_mv = mp_margin_mv - ut3_mv
end
print core_margin_ut3_mv
* supply: the block's own pin, and with both sinks' currents (6 legs, budget 12 uA)
let idd_ua = -i(vdd)*1e6
let legs_total_ua = (-i(vdd) - i(vo) - i(vc))*1e6
print idd_ua legs_total_ua
let vhi = v(vdd) - 0.35
let vmid = v(vdd)/2
set vhi = "$&vhi"
set vmid = "$&vmid"
dc vo 0.35 $vhi 0.005
let iout = -i(vo)
meas dc iref_mid find iout at=$vmid
let iref_ua = iref_mid*1e6
let iref_change_pct = 100*(vecmax(iout) - vecmin(iout))/iref_mid
print iref_ua iref_change_pct
.endc
.end
