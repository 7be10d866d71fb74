* second bench: a second 1.5 kV discharge around the first one's release (about 1 min a corner)
* ------------------------------------------------------------------
* second.sp   second discharge around the release, powered rail
* ------------------------------------------------------------------

.include ../../circuits/fujclamp_lv.sp

* The first pass runs copy a with the first discharge alone and finds its
* release. The second pass adds copies b and c, and each copy gets a second
* discharge at its own moment around that release (t2a, t2b, t2c). A
* moment of 1 s leaves a second network idle, so copy a is the same
* circuit in both passes.
.param pass = 1
.param t2a = 1 t2b = 1 t2c = 1

* ------------------------------------------------------------------
* first discharge, shared source
* ------------------------------------------------------------------
vhbm     h      0    pwl(0 0 1u 0 1.01u 1500)

* ------------------------------------------------------------------
* copy a
* ------------------------------------------------------------------
vsup_a   sa     0    {vdd}
rsup_a   sa     pa   10
cdec_a   pa     0    50p
chbm_a   h      qa   100p
rhbm_a   qa     pa   1.5k
vhbm2_a  h2a    0    pwl(0 0 {t2a} 0 {t2a + 10n} 1500)
chbm2_a  h2a    q2a  100p
rhbm2_a  q2a    pa   1.5k
xa       pa     0    swa  fujclamp_lv
vsw_a    swa    0    0

.if (pass > 1)

* ------------------------------------------------------------------
* copy b
* ------------------------------------------------------------------
vsup_b   sb     0    {vdd}
rsup_b   sb     pb   10
cdec_b   pb     0    50p
chbm_b   h      qb   100p
rhbm_b   qb     pb   1.5k
vhbm2_b  h2b    0    pwl(0 0 {t2b} 0 {t2b + 10n} 1500)
chbm2_b  h2b    q2b  100p
rhbm2_b  q2b    pb   1.5k
xb       pb     0    swb  fujclamp_lv
vsw_b    swb    0    0

* ------------------------------------------------------------------
* copy c
* ------------------------------------------------------------------
vsup_c   sc     0    {vdd}
rsup_c   sc     pc   10
cdec_c   pc     0    50p
chbm_c   h      qc   100p
rhbm_c   qc     pc   1.5k
vhbm2_c  h2c    0    pwl(0 0 {t2c} 0 {t2c + 10n} 1500)
chbm2_c  h2c    q2c  100p
rhbm2_c  q2c    pc   1.5k
xc       pc     0    swc  fujclamp_lv
vsw_c    swc    0    0

.endif

* ------------------------------------------------------------------
* first pass: the release
* ------------------------------------------------------------------
* The latest release comes 2.44 us after the pulse (1.2 V clamp, slow
* corner), well inside the first pass. Both passes step at most 0.2 ns, as
* the powered bench does.
.control
tran 0.05n 4.5u 0 0.2n

let margin = v(xa.g) - 0.5 * v(pa)
meas tran t_release when margin=0 fall=1

let rail = v(pa)
let gate = v(xa.g)
let src  = v(h)

set wr_singlescale
set wr_vecnames
wrdata second_first.dat rail gate src

* ------------------------------------------------------------------
* second pass: three moments
* ------------------------------------------------------------------
* The three moments cover the span in which a second discharge is not
* clamped as the first. At -200 ns the hold lets go during the second
* pulse, and the clamp refires only after the rail has jumped. At 0 the
* pulse meets the falling gate. At +50 ns the detector reset is still on
* and holds x near the rail, so the detector fires late or not at all. The
* run ends 400 ns past the last pulse.
let t2a   = t_release - 200n
let t2b   = t_release
let t2c   = t_release + 50n
let tstop = t2c + 450n
alterparam t2a = $&t2a
alterparam t2b = $&t2b
alterparam t2c = $&t2c
alterparam pass = 2
reset
tran 0.05n $&tstop 0 0.2n

let rail_a = v(pa)
let gate_a = v(xa.g)
let src_a  = v(h2a)
let rail_b = v(pb)
let gate_b = v(xb.g)
let src_b  = v(h2b)
let rail_c = v(pc)
let gate_c = v(xc.g)
let src_c  = v(h2c)

wrdata second.dat rail_a gate_a src_a rail_b gate_b src_b rail_c gate_c src_c
.endc

.end
