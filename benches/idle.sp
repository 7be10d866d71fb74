* idle bench: supply current of the powered clamp (about 2 s a corner)
* ------------------------------------------------------------------
* idle.sp   supply current of the powered clamp
* ------------------------------------------------------------------

.include ../circuits/fujclamp.sp

* ------------------------------------------------------------------
* supply and clamp
* ------------------------------------------------------------------
vsup     s      0    pwl(0 0 20u {vdd})
rsup     s      sa   1
vidd     sa     pin  0
xdut     pin    vss  sw   fujclamp
vsw      sw     0    0
vvss     vss    0    0

* the same clamp without its PNP estimates, to show their share
rsup_b   s      sb   1
vidd_b   sb     pinb 0
xbare    pinb   0    swb  fujclamp pnp=0
vsw_b    swb    0    0

.control
tran 1u 5m 0 20u

let idd  = i(vidd)
let isw  = i(vsw)
let iss  = i(vvss)
let idd_b = i(vidd_b)
let rail = v(pin)
let n1   = v(xdut.n1)
let n2   = v(xdut.n2)
let x    = v(xdut.x)
let gate = v(xdut.g)

set wr_singlescale
set wr_vecnames
wrdata idle.dat idd isw iss idd_b rail n1 n2 x gate
.endc

.end
