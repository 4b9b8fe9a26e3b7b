weavosc trimstep: V_TH over all 128 trim codes (DC)
* one DC sweep of the code instead of 128 transients (DR-11); ideal I_TH = 4 uA into VTH
* the relative frequency step is at most the relative V_TH step: I_CH, C and t_d > 0
* do not follow the code (design notes)

vdd   vdd  0 {vdd}
vcode code 0 0
* bit k of the code, inverted, into the output stage of the kit's sg13g2_buf_1
* (design review DR-15; the code is rounded before the bits are taken)
bt0 a0 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/1)  - 2*floor(floor(v(code)+0.5)/2)))
bt1 a1 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/2)  - 2*floor(floor(v(code)+0.5)/4)))
bt2 a2 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/4)  - 2*floor(floor(v(code)+0.5)/8)))
bt3 a3 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/8)  - 2*floor(floor(v(code)+0.5)/16)))
bt4 a4 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32)))
bt5 a5 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64)))
bt6 a6 0 v = {vdd} * (1 - (floor(floor(v(code)+0.5)/64) - 2*floor(floor(v(code)+0.5)/128)))
xn0 t0 a0 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp0 t0 a0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn1 t1 a1 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp1 t1 a1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn2 t2 a2 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp2 t2 a2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn3 t3 a3 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp3 t3 a3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn4 t4 a4 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp4 t4 a4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn5 t5 a5 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp5 t5 a5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn6 t6 a6 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp6 t6 a6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
ith   0 vth 4u

xrt vdd 0 vth t0 t1 t2 t3 t4 t5 t6 weavosc_rtrim

.save v(vth)
.control
dc vcode 0 127 1
let vv = v(vth)
if length(vv) = 128
  let vlo = vv[0,126]
  let vhi = vv[1,127]
  let st = abs(vhi - vlo) / vlo * 100
  let sd = (vlo - vhi) / vlo * 100
  let max_step_pct = vecmax(st)
  let min_step_pct = vecmin(sd)
  let worst_step_code = -1
  let c = 0
  while c < 127
    if st[c] >= max_step_pct
      let worst_step_code = c
    end
    let c = c + 1
  end
  let vth_code0_mv = 1000*vv[0]
  let vth_code64_mv = 1000*vv[64]
  let vth_code127_mv = 1000*vv[127]
  let rt_code64_kohm = vv[64] / 4e-6 / 1000
  print max_step_pct worst_step_code min_step_pct
  print vth_code0_mv vth_code64_mv vth_code127_mv rt_code64_kohm
end
.endc
.end
