weavosc mirror_alone: the mirror bank alone, output ratio with every output at 0.45 V
* ideal 2 uA sinks for the reference; ratio_dev_pct signed, for its spread over the mismatch samples

vdd   vdd 0 {vdd}
iref  iref  0 2u
irefc irefc 0 2u
vcha  cha 0 0.45
vchb  chb 0 0.45
vth   th  0 0.45
xmir  vdd 0 iref irefc cha chb th weavosc_mirror

.control
op
let ich_ua = 1e6*(i(vcha) + i(vchb))/2
let ith_ua = 1e6*i(vth)
let ratio_err_pct = 100*abs(ith_ua/ich_ua - 1)
let ratio_dev_pct = 100*(ith_ua/ich_ua - 1)
let ichab_err_pct = 100*abs(i(vcha)/i(vchb) - 1)
print ich_ua ith_ua ratio_err_pct ratio_dev_pct ichab_err_pct
.endc
.end
