weavosc comp_alone: the comparator alone, delay from INP crossing INN to OUT at VDD/2, and its supply current
* a third instance in the off state (VBP, HOLD and both resets at VDD, inputs at VSS): OUT held high
* VBP from an ideal 2 uA into a diode-connected bank unit; INN at 0.2 V
* INP ramps at the cap's slope from 0.1 V, so it crosses INN at 25.6 ns
.param slope=3.9e6

vdd  vdd  0 {vdd}
* the comparator's own supply, for its current
vdda vdda 0 {vdd}
ibp  vbp  0 2u
xmb  vbp vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1
vinn inn  0 0.2
vinp inp  0 PWL(0 0.1 100n {0.1 + 100n*slope})
* A active (RST low), B held (RST high, RSTO low): B's tail units steer into A's tail
xc   vdda 0 inp inn out vbp 0 0 vdda tc tp weavosc_comp
xp   vdda 0 0 inn outp vbp 0 vdda 0 tp tc weavosc_comp
cout out 0 5f
xh   vdd 0 0 0 outh vdd vdd vdd vdd th th2 weavosc_comp
couth outh 0 5f

.save v(inp) v(inn) v(out) v(vdd) i(vdda) v(tc) v(xc.x) v(outh)
.control
tran 0.05n 60n 0 0.1n
let vh = v(vdd)[0]/2
meas tran t_in  when v(inp)=v(inn) cross=1
meas tran t_out when v(out)=$&vh rise=1
meas tran ia_avg avg i(vdda) from=5n to=20n
meas tran hold_out_v find v(outh) at=60n
let delay_ns = (t_out - t_in)*1e9
let idd_ua = -ia_avg*1e6
print delay_ns idd_ua hold_out_v
.endc
.end
