* loopgain: weavosc_ref positive-feedback loop gain by Tian's method (Middlebrook double injection)
* Where the loop is broken: the wire from the drain of the PMOS cascode MP1C into the VGN node
* (gate of M1, M2 and the sinks; drain of M1C). weavosc_ref_core brings the two ends out as
* BRK_D (driver: MP1C drain, a high-impedance current output) and BRK_L (load: VGN, the
* low-impedance M1 diode); weavosc_ref ties them. Every path of the positive loop
* (VGN -> M2 -> M2C -> VGP -> MP1 -> MP1C -> VGN) crosses this wire once, while the local
* negative loops (the M1/M1C and MP2/MP2C wide-swing diodes) stay closed; the weak paths
* through the cascode biases (VGN -> MN4 -> VPC -> MP1C) are in the measured T, as they should be.
* DC level of both probes is 0: the operating point is the real one (checked by iref_ua).
* Run 1: voltage injection Vinj (AC 1) in series, x = BRK_L, y = BRK_D: Tv = -v(y)/v(x)
* Run 2: current injection Iinj (AC 1) into x: Ti = i(Vinj)/(1 - i(Vinj))
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (checked on a circuit with a known loop gain);
* prints positive_gain_max = max |T| from 1 Hz to 10 GHz (linear) and iref_ua.
* Outputs loaded at about where the mirror bank holds them (VDD-0.55 V, VDD-0.65 V).

XC vdd 0 iref irefc brkd brkl weavosc_ref_core
VDD vdd 0 {vdd}
VO iref 0 {vdd-0.55}
VC irefc 0 {vdd-0.65}
Vinj brkl brkd DC 0 AC 1
Iinj 0 brkl DC 0 AC 0

.control
op
let iref_ua = -i(VO)*1e6
print iref_ua
ac dec 20 1 10G
let tv = -v(brkd)/v(brkl)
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
