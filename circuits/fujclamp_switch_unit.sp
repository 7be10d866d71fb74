* ------------------------------------------------------------------
* fujclamp_switch_unit.sp   one slice of the discharge switch
* ------------------------------------------------------------------
.subckt fujclamp_switch_unit D G S SUB

* 20 fingers of 5.75 um at L 0.7 um
* The kit's rail clamps use L 0.6 um. At 0.7 um a unit of the same
* on-current, 15% wider, leaks a quarter less at the fast corner, and it
* gives the slow hot corner its 1.5 V at 1/20 A.
xn  D G S SUB  sg13_hv_nmos  w=115u l=0.7u ng=20

.ends fujclamp_switch_unit
