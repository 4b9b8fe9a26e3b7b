weavosc refcore: the reference core alone, loop closed in the deck, I_REF at the bank's levels
* the strap between BRK_D and BRK_L is a 0 V source here, as in weavosc_ref; powered up (PD low, PDB high)

vdd vdd 0 {vdd}
xc  vdd 0 iref irefc brkd brkl 0 vdd weavosc_ref_core
vbrk brkd brkl 0
vo  iref  0 {vdd-0.55}
vc  irefc 0 {vdd-0.65}

.control
op
let iref_ua = -i(vo)*1e6
let irefc_ua = -i(vc)*1e6
let idd_ua = -i(vdd)*1e6
print iref_ua irefc_ua idd_ua
.endc
.end
