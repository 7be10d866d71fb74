* reverse unit bench: forward voltage at 1/4 A
* ------------------------------------------------------------------
* unit_reverse.sp   one reverse unit's share of a -1 A discharge
* ------------------------------------------------------------------

xdut     k    0                 fujclamp_reverse_unit
ik       k    0    250m

.control
op
let vf = -v(k)
echo "vf_v = $&vf"
.endc
.end
