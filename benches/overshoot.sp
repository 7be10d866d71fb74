* overshoot bench: 3.3 to 8 V for 400 ns from 10 ohm (about 5 s a corner)
* ------------------------------------------------------------------
* overshoot.sp   powered-rail overshoot, 3.3 to 8 V for 400 ns
* ------------------------------------------------------------------

.include ../circuits/fujclamp.sp

* ------------------------------------------------------------------
* settled 3.3 V rail, then the overshoot
* ------------------------------------------------------------------
* Edges of 10 ns at 5.00 us and 5.41 us; the measure takes 5.41 us as the
* pulse end.
vsup     s      0    pwl(0 3.3 5u 3.3 5.01u 8 5.41u 8 5.42u 3.3)
rsup     s      pin  10
cdec     pin    0    100p
xdut     pin    0    sw   fujclamp
vsw      sw     0    0

* The same clamp under a 2 us overshoot (end 7.01 us) shows how long a
* sustained overshoot is held. It leaves out the PNP estimates, which play
* no part in the trigger's timing and made its release into 8 V stop the
* run with 'timestep too small'.
vsup_l   sl     0    pwl(0 3.3 5u 3.3 5.01u 8 7.01u 8 7.02u 3.3)
rsup_l   sl     pinl 10
cdec_l   pinl   0    100p
xlong    pinl   0    swl  fujclamp pnp=0
vsw_l    swl    0    0

* The firing and the release into an 8 V source slam a 1 A switch within a
* nanosecond. While the cells were schematic, the default controls stopped
* there with 'timestep too small' at some corners and trtol 3 ran through.
* With the drawn cells, trtol 3 stopped the 2 us copy at the fast corner
* and the planted hold fault at the slow one, and the default controls
* stopped the 2 us copy at ff with wcs passives at -20 C. A step of at
* most 2 ns with the default controls ran the bench at the three corners
* and the five crossed ones, and the planted hold fault at the three. With
* the absolute trip it stopped the 2 us copy's release into 8 V at ss,
* -20 C and bcs passives, which a step of at most 1 ns runs through.
.option reltol=1e-3

* The operating point of the powered clamp took gmin stepping at tt, and
* with the 150 kOhm detector reset it failed outright. The standby levels
* as hints let it converge at once.
.nodeset v(xdut.x)=3.3 v(xdut.bd)=3.3 v(xdut.hb)=3.3 v(xdut.h)=0 v(xdut.hl)=0 v(xdut.a)=0 v(xdut.b)=3.3 v(xdut.g)=0
.nodeset v(xlong.x)=3.3 v(xlong.bd)=3.3 v(xlong.hb)=3.3 v(xlong.h)=0 v(xlong.hl)=0 v(xlong.a)=0 v(xlong.b)=3.3 v(xlong.g)=0

.control
tran 1n 10u 0 1n

let isw   = i(vsw)
let rail  = v(pin)
let inner = v(xdut.rail)
let drain = v(xdut.n2)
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
