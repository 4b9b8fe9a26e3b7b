weavosc jitter: noise at comparator A's decision, for the period jitter estimate (an estimate from .noise)
* the blocks as they sit when CA reaches V_TH: CA at the threshold, CB held by its reset,
* comparator A at its trip point; weavosc.jitterbench turns the spectra into the estimate
* default solver on purpose: KLU breaks .noise
.option sparse
.include spice/weavosc_ref.spice
.include benches/trimdrv.spice
.param code=64 vca=0.2

vdd vdd 0 {vdd}
xref vdd 0 iref irefc 0 vdd weavosc_ref
xmir vdd 0 iref irefc icha cb vth weavosc_mirror
* charging leg A held at the decision level; hch reads its current (1 V per A, noiseless)
vsa icha cah 0
vca cah 0 {vca}
hch hch 0 vsa 1
* threshold resistor at the code, its pins through the kit-sized drivers (DR-15)
xrt vdd 0 vth t0 t1 t2 t3 t4 t5 t6 weavosc_rtrim
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
* comparator A: INP from vinp (set to the trip point below), INN the real V_TH node
vinp inpa 0 {vca} ac 1
xca vdd 0 inpa vth sa iref 0 rsta rstb ta tb weavosc_comp
* comparator B: its cap held by its reset
xcb vdd 0 cb vth sb iref 0 rstb rsta tb ta weavosc_comp
* timing block: A's reset open (its cap on vinp), B's closed
vrsta rsta 0 0
vrstb rstb 0 {vdd}
xtim 0 inpa cb rsta rstb weavosc_timing
* test current into the gate line: the common path's transfer to I_CH and V_TH (off for .noise)
iinj 0 iref dc 0 ac 0
btemp tsense 0 v = temper
bcode csense 0 v = {code}

.control
set filetype=ascii
op
let lo = v(vth) - 0.03
let hi = v(vth) + 0.03
set lo = "$&lo"
set hi = "$&hi"
* trip point: OB at VDD/2
dc vinp $lo $hi 0.02m
let half = v(vdd)[0]/2
meas dc inp_trip find v(inpa) when v(xca.ob)=$&half cross=1
alter vinp dc = $&inp_trip
op
let vth_v = v(vth)
let ich_ua = i(vca)*1e6
let ob_v = v(xca.ob)
let cb_mv = v(cb)*1000
let trip_mv = (v(inpa) - v(vth))*1000
let vdd_v = v(vdd)
let temp_c = v(tsense)
let code = v(csense)
print vth_v ich_ua ob_v cb_mv trip_mv temp_c code vdd_v
* per-device spectra (20 points a decade, 1 kHz to 10 GHz), one file each
* comparator at X, where its first stage integrates the input until OB flips
noise v(xca.x) vinp dec 20 1k 10g 1
setplot previous
write jitter_comp.raw
noise v(vth) vinp dec 20 1k 10g 1
setplot previous
write jitter_vth.raw
noise v(hch) vinp dec 20 1k 10g 1
setplot previous
write jitter_ich.raw
* CB under its closed reset: the kT/C that the cap keeps at release
noise v(cb) vinp dec 20 1k 10g 1
setplot previous
write jitter_reset.raw
* the common path: gate-line test current to V_TH and to I_CH, complex
alter @vinp[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 10g
write jitter_common.raw v(vth) v(hch)
.endc
.end
