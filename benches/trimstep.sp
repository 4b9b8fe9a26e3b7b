weavosc trimstep: V_TH over all 128 trim codes (DC)
* weavosc_rtrim fed by an ideal I_TH = 4 uA into VTH; the seven TRIM pins are driven
* by sources set from the code (VDD for a 1 bit, 0 V for a 0 bit). One DC sweep of
* the code source walks all 128 codes in one run (DR-11: a DC deck instead of 128
* transients).
*
* Why the V_TH step bounds the frequency step: each half period is
*     t_half = C * V_TH / I_CH + t_d,     f = 1 / (2 * t_half),
* and I_CH, C and t_d do not follow the code (the mirror, the caps and the
* comparators don't see it; V_TH = I_TH * R_T(code)). With t_d > 0 the code moves
* only the first term, so |d t_half| / t_half = (C*|dV_TH|/I_CH) / (C*V_TH/I_CH + t_d)
* <= |dV_TH| / V_TH: the relative frequency step is at most the relative V_TH step.
*
* Prints:
*   max_step_pct      max over c = 0..126 of |V(c+1) - V(c)| / V(c) * 100   (limit 1)
*   worst_step_code   the lower code c of that pair
*   min_step_pct      min over c of (V(c) - V(c+1)) / V(c) * 100: > 0 means V_TH falls
*                     monotonically with the code
*   vth_code0_mv, vth_code64_mv, vth_code127_mv    V_TH at codes 0, 64, 127
*   rt_code64_kohm    R_T at the reset code, V_TH(64) / 4 uA
* If the sweep does not hold 128 codes, nothing is printed.

vdd   vdd  0 {vdd}
vcode code 0 0
* bit k of the code, at CMOS level (the code is rounded before the bits are taken)
bt0 t0 0 v = {vdd} * (floor(floor(v(code)+0.5)/1)  - 2*floor(floor(v(code)+0.5)/2))
bt1 t1 0 v = {vdd} * (floor(floor(v(code)+0.5)/2)  - 2*floor(floor(v(code)+0.5)/4))
bt2 t2 0 v = {vdd} * (floor(floor(v(code)+0.5)/4)  - 2*floor(floor(v(code)+0.5)/8))
bt3 t3 0 v = {vdd} * (floor(floor(v(code)+0.5)/8)  - 2*floor(floor(v(code)+0.5)/16))
bt4 t4 0 v = {vdd} * (floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bt5 t5 0 v = {vdd} * (floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
bt6 t6 0 v = {vdd} * (floor(floor(v(code)+0.5)/64) - 2*floor(floor(v(code)+0.5)/128))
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
