* diode unit bench: forward voltage at 1/4 A
* ------------------------------------------------------------------
* unit_diode.sp   one diode unit's share of the 1 A discharge
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* unit
* ------------------------------------------------------------------
* Four units share the discharge in each diode of the string, so the
* unit takes 250 mA into its anode. It has no supply.
xdut     a    0    0    fujclamp_diode_unit
ia       0    a    250m

.control
op
let vf = v(a)
echo "vf_v = $&vf"
.endc
.end
