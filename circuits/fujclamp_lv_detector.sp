* ------------------------------------------------------------------
* fujclamp_lv_detector.sp   RC edge detector with reset, LV
* ------------------------------------------------------------------
.subckt fujclamp_lv_detector VDD VSS HB BD X

* rail to sense node
* 750 kOhm on 0.80 pF, tau 0.6 us. A supply ramp leaves the node behind
* the rail by tau times the slope, and below 0.3 V of rail the trigger's
* inverters trip on that lag. With tau 1.0 us a 20 us ramp at ff, 70 C
* and wcs passives drove 33 uA through the switch at 0.26 V of rail.
xr  VDD X VSS  rhigh     w=0.5u l=231.5u b=0

* sense node to ground
xc  X   VSS    cap_cmim  w=23.1u l=23.1u

* reset while held
* The bypass holds X on the rail while the hold is set, so the held
* rail's jump back to its supply on release is not a new edge. Its drain
* and source sit at the rail in standby, so it adds no channel leakage to
* the megohm node. L 0.18 um leaks a quarter of L 0.13 um when off.
xrd HB  BD VSS     rhigh     w=0.5u l=231.5u b=0
xcd VDD BD         cap_cmim  w=9.3u l=9.3u
xpb X   BD VDD VDD sg13_lv_pmos  w=10u  l=0.18u ng=2

.ends fujclamp_lv_detector
