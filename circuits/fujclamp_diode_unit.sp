* ------------------------------------------------------------------
* fujclamp_diode_unit.sp   p+/n-well string element, PMOS drain
* ------------------------------------------------------------------
.subckt fujclamp_diode_unit A K SUB

* drain junction and channel in parallel
* Gate, source and n-well are the cathode. Forward, the drain acts as the
* source, so the channel conducts beside the junction. The kit's junction
* current crosses a bulk network that grows with fingers per device, so the
* unit is 20 single-finger devices of 50 um (about 1.5 V at 1/4 A).
xp  A K K K  sg13_hv_pmos  w=50u l=0.4u ng=1 m=20

.ends fujclamp_diode_unit
