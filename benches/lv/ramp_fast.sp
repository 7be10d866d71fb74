* ramp_fast bench: 0 to 1.32 V supply ramp of 20 us (about 2 s a corner)
* ------------------------------------------------------------------
* ramp_fast.sp   0 to 1.32 V supply ramp of 20 us
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* supply ramp, decoupled rail
* ------------------------------------------------------------------
.param ramp=20u
vsup     s      0    pwl(0 0 {ramp} 1.32)
rsup     s      pin  1
cdec     pin    0    100p
xdut     pin    0    sw   fujclamp_lv
vsw      sw     0    0

* The 3.3 V clamp's controls, which run a firing ramp through.
.option trtol=1

.control
tran 10n 40u 0 50n

let isw  = i(vsw)
let rail = v(pin)

set wr_singlescale
set wr_vecnames
wrdata ramp.dat isw rail
.endc

.end
