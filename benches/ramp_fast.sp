* ramp_fast bench: 0 to 3.6 V supply ramp of 20 us (about 2 s a corner)
* ------------------------------------------------------------------
* ramp_fast.sp   0 to 3.6 V supply ramp of 20 us
* ------------------------------------------------------------------

.include ../circuits/fujclamp.sp

* ------------------------------------------------------------------
* supply ramp, decoupled rail
* ------------------------------------------------------------------
* make ramp-time sets a shorter ramp. The run and its measured window stay
* 40 us long, so they still reach at least 20 us past the ramp.
.param ramp=20u
vsup     s      0    pwl(0 0 {ramp} 3.6)
rsup     s      pin  1
cdec     pin    0    100p
xdut     pin    0    sw   fujclamp
vsw      sw     0    0

* A ramp of 1.4 us at the slow corner, which fires the clamp, stopped the
* default run with 'timestep too small' in the ramp-time sweep. A tighter
* truncation control runs it through, as in the turn-on bench.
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
