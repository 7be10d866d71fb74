* ------------------------------------------------------------------
* fujclamp_lv_buffer.sp   tapered LV gate driver with hold input
* ------------------------------------------------------------------
.subckt fujclamp_lv_buffer VDD VSS IN HOLD A B OUT

* P devices at L 0.18 um
* An LV PMOS at L 0.18 um leaks 0.7 nA per um off at the fast corner,
* against 2.5 nA at 0.13 um, for 40% less drive. Every P here is off with
* the full rail across it in standby.

* first stage
* P three times N puts the trip near half the rail.
xn1  A IN VSS VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
xp1  A IN VDD VDD   sg13_lv_pmos  w=3u   l=0.18u ng=1

* second stage, NOR of fire and hold
xn2a B A VSS VSS    sg13_lv_nmos  w=4u   l=0.13u ng=1
xn2h B HOLD VSS VSS sg13_lv_nmos  w=4u   l=0.13u ng=1
xp2h c HOLD VDD VDD sg13_lv_pmos  w=16u  l=0.18u ng=4
xp2a B A c VDD      sg13_lv_pmos  w=16u  l=0.18u ng=4

* output stage
* The P charges about 4 pF of switch gate in under a nanosecond while the
* discharge lifts the rail. The small N lets the switch go over a few
* nanoseconds on release.
xn3  OUT B VSS VSS  sg13_lv_nmos  w=4u   l=0.13u ng=1
xp3  OUT B VDD VDD  sg13_lv_pmos  w=40u  l=0.18u ng=8

.ends fujclamp_lv_buffer
