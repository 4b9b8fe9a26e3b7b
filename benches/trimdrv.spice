* trimpins: the seven trim pins, each through the output stage of the kit's sg13g2_buf_1 (DR-15)
* inputs a0..a6 (bits inverted) step from code c0 to c1 at tstep; c0 = c1 for a static code
.subckt trimpins VDD VSS T0 T1 T2 T3 T4 T5 T6 c0=64 c1=64 tstep=1 tedge=100p
va0 a0 VSS PWL(0 {vdd*(1-(floor(c0/1)-2*floor(c0/2)))} {tstep} {vdd*(1-(floor(c0/1)-2*floor(c0/2)))} {tstep+tedge} {vdd*(1-(floor(c1/1)-2*floor(c1/2)))})
va1 a1 VSS PWL(0 {vdd*(1-(floor(c0/2)-2*floor(c0/4)))} {tstep} {vdd*(1-(floor(c0/2)-2*floor(c0/4)))} {tstep+tedge} {vdd*(1-(floor(c1/2)-2*floor(c1/4)))})
va2 a2 VSS PWL(0 {vdd*(1-(floor(c0/4)-2*floor(c0/8)))} {tstep} {vdd*(1-(floor(c0/4)-2*floor(c0/8)))} {tstep+tedge} {vdd*(1-(floor(c1/4)-2*floor(c1/8)))})
va3 a3 VSS PWL(0 {vdd*(1-(floor(c0/8)-2*floor(c0/16)))} {tstep} {vdd*(1-(floor(c0/8)-2*floor(c0/16)))} {tstep+tedge} {vdd*(1-(floor(c1/8)-2*floor(c1/16)))})
va4 a4 VSS PWL(0 {vdd*(1-(floor(c0/16)-2*floor(c0/32)))} {tstep} {vdd*(1-(floor(c0/16)-2*floor(c0/32)))} {tstep+tedge} {vdd*(1-(floor(c1/16)-2*floor(c1/32)))})
va5 a5 VSS PWL(0 {vdd*(1-(floor(c0/32)-2*floor(c0/64)))} {tstep} {vdd*(1-(floor(c0/32)-2*floor(c0/64)))} {tstep+tedge} {vdd*(1-(floor(c1/32)-2*floor(c1/64)))})
va6 a6 VSS PWL(0 {vdd*(1-(floor(c0/64)-2*floor(c0/128)))} {tstep} {vdd*(1-(floor(c0/64)-2*floor(c0/128)))} {tstep+tedge} {vdd*(1-(floor(c1/64)-2*floor(c1/128)))})
xn0 T0 a0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp0 T0 a0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn1 T1 a1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp1 T1 a1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn2 T2 a2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp2 T2 a2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn3 T3 a3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp3 T3 a3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn4 T4 a4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp4 T4 a4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn5 T5 a5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp5 T5 a5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xn6 T6 a6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp6 T6 a6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends trimpins
* trimstatic: the seven pins at a static code, each driver as its output resistance and
* capacitance (a count needs no edges; codestep keeps the transistors above)
* measured on the stage above: R_on 0.98 (tt) to 1.22 kohm (slow) pulling low, 1.34 (fast)
* to 2.24 kohm (slow) pulling high; slow's taken; 2.2 fF of drains and overlaps at tt
.subckt trimstatic VDD VSS T0 T1 T2 T3 T4 T5 T6 code=64 rlo=1.22k rhi=2.24k cout=2.2f
vb0 b0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 VSS {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 VSS {vdd*(floor(code/64)-2*floor(code/128))}
r0 b0 T0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? rhi : rlo}
r1 b1 T1 {(floor(code/2)-2*floor(code/4)) > 0.5 ? rhi : rlo}
r2 b2 T2 {(floor(code/4)-2*floor(code/8)) > 0.5 ? rhi : rlo}
r3 b3 T3 {(floor(code/8)-2*floor(code/16)) > 0.5 ? rhi : rlo}
r4 b4 T4 {(floor(code/16)-2*floor(code/32)) > 0.5 ? rhi : rlo}
r5 b5 T5 {(floor(code/32)-2*floor(code/64)) > 0.5 ? rhi : rlo}
r6 b6 T6 {(floor(code/64)-2*floor(code/128)) > 0.5 ? rhi : rlo}
c0 T0 VSS {cout}
c1 T1 VSS {cout}
c2 T2 VSS {cout}
c3 T3 VSS {cout}
c4 T4 VSS {cout}
c5 T5 VSS {cout}
c6 T6 VSS {cout}
.ends trimstatic
