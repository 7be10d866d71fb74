* idle bench: supply current of the powered clamp (about 4 s a corner)
* ------------------------------------------------------------------
* idle.sp   supply current of the powered clamp
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* supply and clamp
* ------------------------------------------------------------------
vsup     s      0    pwl(0 0 20u {vdd})

* The 3.3 V bench's pulse train, which keeps the steps short while the
* trigger wakes during the ramp.
vtick    tick   0    pulse(0 1 0 10n 10n 0.1u 0.25u 80)
rtick    tick   0    1meg

rsup     s      sa   1
vidd     sa     pin  0
xdut     pin    vss  sw   fujclamp_lv
vsw      sw     0    0
vvss     vss    0    0

* the same clamp without its PNP estimates, to show their share
rsup_b   s      sb   1
vidd_b   sb     pinb 0
xbare    pinb   vssb swb  fujclamp_lv pnp=0
vsw_b    swb    0    0
vvss_b   vssb   0    0

* ------------------------------------------------------------------
* trigger alone, one probe a part
* ------------------------------------------------------------------
* Each cell has its own supply probe. The buffer's stage outputs are held
* at their standby levels (A and the gate low, B on the rail), so each
* holding source carries exactly the off device of its stage. The on
* device beside it then has no voltage across it.
* This copy takes the supply source's own node, with no series resistor.
* A node behind one moves within the solver's voltage tolerance from step
* to step, and the nodes' capacitance then carries hundreds of picoamps.
vdet_t   s      trd  0
vbuf_t   s      trb  0
vhold_t  s      trh  0
xdet_t   trd    0    hbt  bdt  xt                 fujclamp_lv_detector
xbuf_t   trb    0    xt   hlt  at   bt   gt       fujclamp_lv_buffer
xhold_t  trh    0    at   bt   bdt  ht   hbt  hlt fujclamp_lv_hold
va_t     at     0    0
vb_t     s      bt   0
vg_t     gt     0    0

.control
tran 1u 5m 0 20u

let idd    = i(vidd)
let isw    = i(vsw)
let iss    = i(vvss)
let idd_b  = i(vidd_b)
let iss_b  = i(vvss_b)
let idet   = i(vdet_t)
let ibuf   = i(vbuf_t)
let ihold  = i(vhold_t)
let ifirst = i(va_t)
let inor   = i(vb_t)
let iout   = i(vg_t)
let rail   = v(pin)
let drain  = v(xdut.n1)
let x      = v(xdut.x)
let bd     = v(xdut.bd)
let hold   = v(xdut.h)
let gate   = v(xdut.g)

set wr_singlescale
set wr_vecnames
wrdata idle.dat idd isw iss idd_b iss_b idet ibuf ihold ifirst inor iout rail drain x bd hold gate
.endc

.end
