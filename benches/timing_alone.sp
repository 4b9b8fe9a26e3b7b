weavosc timing_alone: the timing capacitors alone, C_eff of each from equal 2 uA ramps, and the reset's discharge
* resets held on until 20 ns (zero start), then off while equal ideal 2 uA sources charge CA and CB
* C_eff from the time over 0.04..0.16 V; a magnitude, since mismatch gives either sign
* at 330 ns the sources stop and RSTA closes on CA (above 0.45 V at every corner by then)

vrsta rsta 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 330n 0 330.1n {vdd})
vrstb rstb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
ica   0 ca pwl(0 0 25n 0 25.1n 2u 325n 2u 325.1n 0)
icb   0 cb pwl(0 0 25n 0 25.1n 2u 325n 2u 325.1n 0)
xdut  0 ca cb rsta rstb weavosc_timing

.save v(ca) v(cb)
.tran 0.1n 360n 0 0.2n

.control
run
meas tran ta1 when v(ca)=0.04 rise=1
meas tran ta2 when v(ca)=0.16 rise=1
meas tran tb1 when v(cb)=0.04 rise=1
meas tran tb2 when v(cb)=0.16 rise=1
meas tran tr1 when v(ca)=0.45 fall=1
meas tran tr2 when v(ca)=1m fall=1
let ca_pf = 1e12*2u*(ta2 - ta1)/0.12
let cb_pf = 1e12*2u*(tb2 - tb1)/0.12
let cab_mismatch_pct = 100*abs(ca_pf/cb_pf - 1)
let reset_ns = 1e9*(tr2 - tr1)
print ca_pf cb_pf cab_mismatch_pct reset_ns
.endc
.end
