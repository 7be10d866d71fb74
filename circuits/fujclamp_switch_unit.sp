* ------------------------------------------------------------------
* fujclamp_switch_unit.sp   one slice of the discharge switch
* ------------------------------------------------------------------
.subckt fujclamp_switch_unit D G S SUB

* 20 fingers of 5 um at the kit's rail-clamp length
xn  D G S SUB  sg13_hv_nmos  w=100u l=0.6u ng=20

.ends fujclamp_switch_unit
