* ------------------------------------------------------------------
* fujclamp_lv_diode_unit.sp   p+/n-well string element, LV PMOS drain
* ------------------------------------------------------------------
.subckt fujclamp_lv_diode_unit A K SUB

* drain junction and channel in parallel
* Gate, source and n-well are the cathode, as in the 3.3 V unit. Twenty
* single-finger devices of 50 um keep the kit's bulk network per device
* small, so four units carry 1 A at about 1 V.
xp  A K K K  sg13_lv_pmos  w=50u l=0.13u ng=1 m=20

.ends fujclamp_lv_diode_unit
