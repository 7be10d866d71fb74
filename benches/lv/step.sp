* step bench: supply step of +15% from the top of the range (about 10 s a corner)
* ------------------------------------------------------------------
* step.sp   fast supply step, 1.32 to 1.52 V in 10 ns
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* settled rail at the top of the range, then the step
* ------------------------------------------------------------------
* A load that switches on the LED-driver rail lifts it by up to 15% in
* 10 ns. The step starts at 1 us and stays. make step-fire sets a larger
* rise to find the smallest step that fires the clamp.
.param base=1.32 rise=0.198
vsup     s      0    pwl(0 {base} 1u {base} 1.01u {base+rise})
rsup     s      pin  1
cdec     pin    0    100p
xdut     pin    0    sw   fujclamp_lv
vsw      sw     0    0

.control
tran 0.5n 3.2u 0 0.5n

let isw  = i(vsw)
let rail = v(pin)
let gate = v(xdut.g)
let x    = v(xdut.x)
let vs   = v(s)

set wr_singlescale
set wr_vecnames
wrdata step.dat isw rail gate x vs
.endc

.end
