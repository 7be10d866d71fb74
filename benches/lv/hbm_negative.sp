* hbm_negative bench: -1.5 kV human-body model into the unpowered rail
* ------------------------------------------------------------------
* hbm_negative.sp   VDD driven negative against VSS
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* ------------------------------------------------------------------
* discharge networks
* ------------------------------------------------------------------
* The hbm bench's network with the source's sign reversed: an uncharged
* 100 pF and 1.5 kOhm driven by a 0 to -1.5 kV ramp of 10 ns. The rail
* has no supply. Two copies run side by side, with the PNP estimates and
* without them.
vhbm     h      0    pwl(0 0 10n -1500)

chbm     h      q    100p
rhbm     q      pin  1.5k
xdut     pin    0    sw   fujclamp_lv pnp=1
vsw      sw     0    0

chbm_b   h      qb   100p
rhbm_b   qb     pinb 1.5k
xbare    pinb   0    swb  fujclamp_lv pnp=0
vsw_b    swb    0    0

.control
tran 0.01n 400n 0 0.05n

let rail      = v(pin)
let trigger   = v(xdut.rail)
let anode     = v(xdut.anode)
let rail_b    = v(pinb)
let trigger_b = v(xbare.rail)
let anode_b   = v(xbare.anode)
let ihbm      = (v(q) - v(pin)) / 1.5k
let ihbm_b    = (v(qb) - v(pinb)) / 1.5k

set wr_singlescale
set wr_vecnames
wrdata hbm_negative.dat rail trigger anode rail_b trigger_b anode_b ihbm ihbm_b
.endc

.end
