* unit_buffer bench: rise of the switch gate after the detector fires (about 2 s a corner)
* ------------------------------------------------------------------
* unit_buffer.sp   buffer alone into the switch array's gate
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supply, inputs and load
* ------------------------------------------------------------------
* IN stands for the detector output, which falls when the rail jumps.
* 7.5 pF is the gate of the 20 switch units.
vdd      vdd    0    {vdd}
vin      in     0    pwl(0 {vdd} 10n {vdd} 11n 0)
vhold    hold   0    0
xdut     vdd    0    in   hold   a   b   out   fujclamp_buffer
cgate    out    0    7.5p

.control
tran 10p 30n

* A failed meas keeps the value set here, so no figure is printed.
let half   = 0.5 * v(vdd)[0]
let high   = 0.9 * v(vdd)[0]
let t_fire = -1
let t_high = -1
meas tran t_fire when v(in)=$&half fall=1
meas tran t_high when v(out)=$&high rise=1
if t_fire > 0 & t_high > t_fire
  let rise_ns = (t_high - t_fire) * 1e9
  echo "rise_ns = $&rise_ns"
else
  echo "unit_buffer: no rise of OUT to 90% of the supply after IN fell"
end
.endc

.end
