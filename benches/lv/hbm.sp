* hbm bench: 1.5 kV human-body model into the unpowered rail (about 30 s a corner)
* ------------------------------------------------------------------
* hbm.sp   1.5 kV human-body model into the unpowered rail
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* discharge networks
* ------------------------------------------------------------------
* An uncharged 100 pF and 1.5 kOhm driven by a 0 to 1.5 kV ramp of 10 ns
* give 0.97 A at 10 ns, then a 150 ns decay. The rail has no supply and
* no decoupling beyond the clamp's own. Three copies run side by side:
* with the PNP estimates, without them, and with 100 pF on the rail.
.param hbm_v = 1500
vhbm     h      0    pwl(0 0 10n {hbm_v})

chbm     h      q    100p
rhbm     q      pin  1.5k
xdut     pin    0    sw   fujclamp_lv pnp=1
vsw      sw     0    0

chbm_b   h      qb   100p
rhbm_b   qb     pinb 1.5k
xbare    pinb   0    swb  fujclamp_lv pnp=0
vsw_b    swb    0    0

chbm_c   h      qc   100p
rhbm_c   qc     pinc 1.5k
xdec     pinc   0    swc  fujclamp_lv pnp=1
cdec     pinc   0    100p
vsw_c    swc    0    0

* The first peak comes 0.3 to 0.4 ns into the pulse, so the step is held at
* 20 ps and the truncation error is tightened.
.option trtol=1

.control
tran 0.01n 400n 0 0.02n

let rail   = v(pin)
let gate   = v(xdut.g)
let isw    = i(vsw)
let rail_b = v(pinb)
let gate_b = v(xbare.g)
let isw_b  = i(vsw_b)
let rail_c = v(pinc)
let gate_c = v(xdec.g)
let ihbm   = (v(q) - v(pin)) / 1.5k

set wr_singlescale
set wr_vecnames
wrdata hbm.dat rail gate isw rail_b gate_b isw_b rail_c gate_c ihbm
.endc

.end
