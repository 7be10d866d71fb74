* ------------------------------------------------------------------
* fujclamp_lv_switch_unit.sp   one slice of the LV discharge switch
* ------------------------------------------------------------------
.subckt fujclamp_lv_switch_unit D G S SUB

* 20 fingers of 5 um at L 0.13 um
* The shortest channel, because a longer LV channel has a lower threshold
* and leaks more, not less.
xn  D G S SUB  sg13_lv_nmos  w=100u l=0.13u ng=20

.ends fujclamp_lv_switch_unit
