* replicas: a copy of a cell's device driven from the cell's nets by ideal buffers,
* for V_DSsat where the drawn cell's own devices can't be probed (DR-18)
.subckt pcopy d g s b w=1u l=1u ng=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xr rd rg rs rb sg13_lv_pmos w={w} l={l} ng={ng}
.ends pcopy
.subckt ncopy d g s b w=1u l=1u ng=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xr rd rg rs rb sg13_lv_nmos w={w} l={l} ng={ng}
.ends ncopy
