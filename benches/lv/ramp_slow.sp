* ramp_slow bench: 0 to 1.32 V supply ramp of 1 ms (about 2 s a corner)
* ------------------------------------------------------------------
* ramp_slow.sp   0 to 1.32 V supply ramp of 1 ms
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* supply ramp, decoupled rail
* ------------------------------------------------------------------
vsup     s      0    pwl(0 0 1m 1.32)
rsup     s      pin  1
cdec     pin    0    100p
xdut     pin    0    sw   fujclamp_lv
vsw      sw     0    0

.control
tran 100n 1.02m 0 1u

let isw  = i(vsw)
let rail = v(pin)

set wr_singlescale
set wr_vecnames
wrdata ramp.dat isw rail
.endc

.end
