weavosc startstate: weavosc_ref start-up from a zero-current state, a 1 ms supply ramp and a supply dip
* three independent copies, no shared node but ground; under --samples each is its own mismatch draw
* max step 0.1 us: 1 us stopped on 'timestep too small' at slow (design notes, release 0.1)

* each copy loads the reference with the mirror bank itself, its outputs held at 0.45 V

* (a) held supply, zero-current start
.include spice/weavosc_ref.spice
VDDA vdda 0 {vdd}
XA vdda 0 ia irefca 0 vdda weavosc_ref
* start-up forced off for startup_off_pct: X and XN to -0.4 V through 1 ohm (DR-6, DR-18)
rfx xa.xcore.x fx 1e15
rfxn xa.xcore.xn fx 1e15
vfx fx 0 -0.4
VMA ial ia 0
XLA vdda 0 ial irefca oa oa oa weavosc_mirror
VOA oa 0 0.45
.ic v(xa.vgn)=0 v(xa.xcore.vnc)=0 v(xa.xcore.x)=0 v(xa.xcore.xn)=0 v(xa.xcore.d1)=0 v(xa.xcore.d2)=0
+ v(xa.xcore.s2)=0 v(xa.xcore.n4)=0 v(xa.xcore.vgp)={vdd} v(xa.xcore.vpc)={vdd}

* (b) 1 ms supply ramp from 0
VDDB vddb 0 PWL(0 0 1m {vdd} 1.05m {vdd})
XB vddb 0 ib irefcb 0 vddb weavosc_ref
VMB ibl ib 0
XLB vddb 0 ibl irefcb ob ob ob weavosc_mirror
VOB ob 0 0.45

* (c) supply dip to 0.4 V for 2 us
VDDC vddc 0 PWL(0 {vdd} 20u {vdd} 20.1u 0.4 22.1u 0.4 22.2u {vdd} 1.05m {vdd})
XC vddc 0 ic irefcc 0 vddc weavosc_ref
VMC icl ic 0
XLC vddc 0 icl irefcc oc oc oc weavosc_mirror
VOC oc 0 0.45

.control
op
let iref_on = i(VMA)
alter rfx = 1
alter rfxn = 1
op
let iref_off = i(VMA)
let startup_off_pct = 100*abs(op1.iref_on - iref_off)/iref_off
print startup_off_pct
alter rfx = 1e15
alter rfxn = 1e15
tran 0.1u 1.05m 0 0.1u
let ia_ua = i(VMA)*1e6
let ib_ua = i(VMB)*1e6
let ic_ua = i(VMC)*1e6
meas tran iref_held_ua avg ia_ua from=40u to=50u
let i90 = 0.9*iref_held_ua
meas tran iref_held_start_s when ia_ua=i90 rise=1
let iref_held_start_us = iref_held_start_s*1e6
print iref_held_start_us
meas tran iref_ramp_ua avg ib_ua from=1.04m to=1.05m
meas tran iref_pre_dip_ua avg ic_ua from=15u to=20u
meas tran iref_dip_ua avg ic_ua from=90u to=100u
.endc
.end
