weavosc model_bias: the bias blocks at DC for the real-number model
* I_TH into R_T at {code}; I_CH into its node, swept over the ramp's range
.include spice/weavosc_ref.spice
.include benches/trimdrv.spice
.param code=64
vdd vdd 0 {vdd}
xref vdd 0 iref irefc 0 vdd weavosc_ref
xmir vdd 0 iref irefc cha chb ith weavosc_mirror
* I_TH read in series with R_T
vith ith vth 0
xrt vdd 0 vth t0 t1 t2 t3 t4 t5 t6 weavosc_rtrim
xpins vdd 0 t0 t1 t2 t3 t4 t5 t6 trimstatic code={code}
* the charging legs held; B at 0 V as while A charges
vcha cha 0 0
vchb chb 0 0
bcode csense 0 v = {code}
.control
op
let vth_v = v(vth)
let ith_a = i(vith)
let vbp_v = v(iref)
let code = v(csense)
let vdd_v = v(vdd)
echo "vth_v = $&vth_v"
echo "ith_a = $&ith_a"
echo "vbp_v = $&vbp_v"
echo "code = $&code"
echo "vdd_v = $&vdd_v"
dc vcha 0 0.5 0.01
let ich = i(vcha)
wrdata model_ich.txt ich
.endc
.end
