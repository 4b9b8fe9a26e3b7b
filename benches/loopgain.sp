weavosc loopgain: the reference's positive loop gain by Tian's method (Middlebrook double injection)
* loop opened between BRK_D (MP1C drain) and BRK_L (VGN)
* both probes at 0 V DC: the operating point is the real one
* outputs at about where the mirror bank holds them

XC vdd 0 iref irefc brkd brkl 0 vdd weavosc_ref_core
VDD vdd 0 {vdd}
VO iref 0 {vdd-0.55}
VC irefc 0 {vdd-0.65}
Vinj brkl brkd DC 0 AC 1
Iinj 0 brkl DC 0 AC 0

.control
op
let iref_ua = -i(VO)*1e6
print iref_ua
* voltage injection
ac dec 20 1 10G
let tv = -v(brkd)/v(brkl)
* current injection
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 10G
let ti = i(Vinj)/(1 - i(Vinj))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tl)
let positive_gain_max = vecmax(tmag)
let tdc = tmag[0]
print positive_gain_max
print tdc
.endc
.end
