* turnon bench: supply step of 100 ns through 20 ohm (about 5 s a corner)
* ------------------------------------------------------------------
* turnon.sp   supply step of 100 ns through 20 ohm
* ------------------------------------------------------------------

.include ../circuits/fujclamp.sp

* ------------------------------------------------------------------
* power-gate turn-on from a weak switch
* ------------------------------------------------------------------
* A step this fast fires the clamp. The held rail sits near 1.7 V, below
* the trip of a 3.6 V supply, so the detector must not take the release
* as a new edge.
vsup     s      0    pwl(0 0 1u 0 1.1u {vdd})
rsup     s      pin  20
cdec     pin    0    100p
vclamp   pin    clamp 0
xdut     clamp  0    sw   fujclamp
vsw      sw     0    0

* A clamp that fires again and again stopped the default run with
* 'timestep too small' in a PNP estimate; a tighter truncation control
* runs through. With the reverse units in the top it also stopped in an
* ESD diode after 15 us of cycling at the fast corner, which a step of at
* most 5 ns ran through. With the absolute trip the cycling clamp of the
* planted detector fault stopped at tt after 1.1 us, and a step of at
* most 2 ns runs it through at the three corners.
.option trtol=1

.control
tran 1n 20u 0 2n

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
