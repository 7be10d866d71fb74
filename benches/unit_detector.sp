* unit_detector bench: time constant of the detector node after a supply step
* ------------------------------------------------------------------
* unit_detector.sp   time constant of the detector node
* ------------------------------------------------------------------

.include ../circuits/fujclamp_detector.sp

* ------------------------------------------------------------------
* supply step of 1 ns; HB on the rail keeps the reset off
* ------------------------------------------------------------------
* X starts at 0 (the operating point at t = 0 has the rail at 0) and
* charges through the rhigh towards the rail. BD follows the rail through
* its capacitor and its rhigh from HB, so the reset's gate stays at its
* source.
vsup     vdd    0    pwl(0 0 1n {vdd})
xdut     vdd    0    vdd  bd  x  fujclamp_detector

.control
tran 2n 8u 0 5n

* a failed meas keeps the old value, so start from none
let t63 = 0
meas tran t63 when v(x)={vdd * (1 - exp(-1))} rise=1
if t63 > 0
  let tau_us = t63 * 1e6
  print tau_us
else
  echo "unit_detector: X did not reach 1 - 1/e of the rail"
end
.endc

.end
