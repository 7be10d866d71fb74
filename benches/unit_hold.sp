* unit_hold bench: hold time of the fired clamp after one firing
* ------------------------------------------------------------------
* unit_hold.sp   hold alone, set by one firing, to its release
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supply and firing
* ------------------------------------------------------------------
* A is the buffer's first stage: high for 20 ns from 1 us.
vdd      vdd    0    {vdd}
va       a      0    pwl(0 0 1u 0 1.001u {vdd} 1.021u {vdd} 1.022u 0)
xdut     vdd    0    a    b    bd   h    hb   hl   fujclamp_hold

* ------------------------------------------------------------------
* neighbours
* ------------------------------------------------------------------
* B stands for the buffer's NOR, low while A or HL is high. BD stands
* for the detector's reset node, fed from HB through its rhigh and held
* to the rail by its capacitor. The NOR switches over 0.1 V about half
* the rail: a hard switch stopped the fast corner with 'timestep too
* small' as HL fell and B closed the loop through xnr.
bnor     nor    0    v = {vdd} * (0.5 - 0.5 * tanh((v(a) - {vdd / 2}) / 0.025))
+                         * (0.5 - 0.5 * tanh((v(hl) - {vdd / 2}) / 0.025))
rnor     nor    b    1k
cnor     b      0    50f
rreset   hb     bd   750k
creset   bd     vdd  0.13p

.control
save vdd a hl h b
tran 1n 5u 0 2n

* a failed meas keeps the old value, so start from none
let half   = 0.5 * v(vdd)[0]
let t_fire = -1
let t_set  = -1
let t_end  = -1
meas tran t_fire when v(a)=$&half rise=1
meas tran t_set  when v(hl)=$&half rise=1
meas tran t_end  when v(hl)=$&half fall=1
if t_fire > 0 & t_set > t_fire & t_end > t_set
  let hold_us = (t_end - t_fire) * 1e6
  echo "hold_us = $&hold_us"
else
  echo "unit_hold: HL did not rise after A and fall again"
end
.endc

.end
