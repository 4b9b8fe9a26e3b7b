weavosc compoffset: input offset of one weavosc_comp at V_TH = 0.20 V
* VBP from a unit PMOS diode on an ideal 2 uA sink, as the bank's gate line
.param vdd=1.2
.param vinn=0.2
VDD vdd 0 {vdd}
XMB vbp vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1
IB vbp 0 2u
VINN inn 0 {vinn}
VINP inp 0 {vinn}
* C active, its partner held with its tail units steered into C's tail (the macro's 6 uA)
XC vdd 0 inp inn out vbp 0 0 vdd tc tp weavosc_comp
XP vdd 0 0 inn outp vbp 0 vdd 0 tp tc weavosc_comp
.save v(out) v(inp) v(inn) v(vdd)
.control
dc vinp 0.15 0.25 0.05m
let half = v(vdd)[0]/2
meas dc inp_sw find v(inp) when v(out)=$&half cross=1
let offset_mv = (inp_sw - v(inn)[0])*1000
print offset_mv
.endc
.end
