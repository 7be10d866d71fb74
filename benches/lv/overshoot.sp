* overshoot bench: 1.2 to 3.0 V for 400 ns from 10 ohm (about 5 s a corner)
* ------------------------------------------------------------------
* overshoot.sp   powered-rail overshoot, 1.2 to 3.0 V for 400 ns
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* settled 1.2 V rail, then the overshoot
* ------------------------------------------------------------------
* Edges of 10 ns at 5.00 us and 5.41 us; the measure takes 5.41 us as the
* pulse end.
vsup     s      0    pwl(0 1.2 5u 1.2 5.01u 3.0 5.41u 3.0 5.42u 1.2)
rsup     s      pin  10
cdec     pin    0    100p
xdut     pin    0    sw   fujclamp_lv
vsw      sw     0    0

* The same clamp under a 2 us overshoot (end 7.01 us) shows how long a
* sustained overshoot is held. It leaves out the PNP estimates, which play
* no part in the trigger's timing.
vsup_l   sl     0    pwl(0 1.2 5u 1.2 5.01u 3.0 7.01u 3.0 7.02u 1.2)
rsup_l   sl     pinl 10
cdec_l   pinl   0    100p
xlong    pinl   0    swl  fujclamp_lv pnp=0
vsw_l    swl    0    0

* The default controls stopped the 2 us copy at the slow corner with
* 'timestep too small' in a reverse unit's diode as the overshoot began.
* A tighter truncation control runs through, as a smaller step or reltol
* 1e-4 did, with the same figures within 2%.
.option trtol=1

.control
tran 1n 10u 0 2n

let isw   = i(vsw)
let rail  = v(pin)
let inner = v(xdut.rail)
let drain = v(xdut.n1)
let src   = v(xdut.src)
let gate  = v(xdut.g)
let x     = v(xdut.x)
let a     = v(xdut.a)
let b     = v(xdut.b)
let hold  = v(xdut.h)
let rail_l = v(pinl)
let gate_l = v(xlong.g)

set wr_singlescale
set wr_vecnames
wrdata overshoot.dat isw rail inner drain src gate x a b hold rail_l gate_l
.endc

.end
