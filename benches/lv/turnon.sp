* turnon bench: supply step of 100 ns through 20 ohm (about 5 s a corner)
* ------------------------------------------------------------------
* turnon.sp   supply step of 100 ns through 20 ohm
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* power-gate turn-on from a weak switch
* ------------------------------------------------------------------
* A step this fast fires the clamp. The held rail sits near 0.6 V, so
* the release is a jump to the supply that the detector must not take as
* a new edge.
vsup     s      0    pwl(0 0 1u 0 1.1u {vdd})
rsup     s      pin  20
cdec     pin    0    100p
vclamp   pin    clamp 0
xdut     clamp  0    sw   fujclamp_lv
vsw      sw     0    0

* The 3.3 V clamp's controls, which run a cycling clamp through.
.option trtol=1

.control
tran 1n 20u 0 5n

let isw   = i(vsw)
let rail  = v(pin)
let gate  = v(xdut.g)
let x     = v(xdut.x)
let isup  = -i(vsup)
let iclamp = i(vclamp)
let vs    = v(s)

set wr_singlescale
set wr_vecnames
wrdata turnon.dat isw rail gate x isup iclamp vs
.endc

.end
