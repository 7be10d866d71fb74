* powered bench: 1.5 kV human-body model into the powered rail (about 1 min a corner)
* ------------------------------------------------------------------
* powered.sp   1.5 kV human-body model into the powered rail
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* rail held at the corner supply, then the discharge
* ------------------------------------------------------------------
* The supply holds the rail through 10 Ohm with 50 pF on it. The
* discharge network is the hbm bench's, its ramp started 1 us after the
* operating point so that the trigger starts from its settled standby.
vsup     s      0    {vdd}
rsup     s      pin  10
cdec     pin    0    50p

vhbm     h      0    pwl(0 0 1u 0 1.01u 1500)
chbm     h      q    100p
rhbm     q      pin  1.5k

xdut     pin    0    sw   fujclamp_lv
vsw      sw     0    0

* A step of at most 0.2 ns gives the peak within 3 mV of a 50 ps step at
* the fast corner, in a quarter of the time.
.control
tran 0.05n 6u 0 0.2n

let isw   = i(vsw)
let rail  = v(pin)
let gate  = v(xdut.g)
let x     = v(xdut.x)
let hb    = v(xdut.hb)
let src   = v(h)
let drain = v(xdut.n1)
let source = v(xdut.src)

set wr_singlescale
set wr_vecnames
wrdata powered.dat isw rail gate x hb src drain source
.endc

.end
