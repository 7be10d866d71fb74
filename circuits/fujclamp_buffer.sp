* ------------------------------------------------------------------
* fujclamp_buffer.sp   tapered gate driver with hold input
* ------------------------------------------------------------------
.subckt fujclamp_buffer VDD VSS IN HOLD A B OUT

* first stage, absolute trip
* The P is about 800 times the N, so A rises once the rail stands one
* PMOS threshold and a little above IN, whatever the rail. A powered
* rail then fires near its supply plus 0.8 to 1 V, where a plain
* inverter waited for about twice the supply. The P's width sets how
* fast A lifts the NOR: 24 um put the powered peak at 5.4 V at the fast
* corner, against 5.9 V at 8 um, for 0.1 nA more standby current.
* The N's gate holds the rail, not IN. On a slow supply ramp IN lags the
* rail by a few tenths of a volt, and below about 1 V of rail a long N
* driven from IN lost to the P, which fired the clamp on a 20 us ramp at
* ff, 70 C and wcs passives. Every gate here holds the rail, so N stays
* at L 0.6 um or more and P at 0.5 um.
xn1  A VDD VSS VSS  sg13_hv_nmos  w=0.5u l=8u   ng=1
xp1  A IN VDD VDD   sg13_hv_pmos  w=24u  l=0.5u ng=3

* second stage, NOR of fire and hold
* Either input pulls B low. HOLD is a full logic level from the hold
* sense. Each P of the series pair is twice a lone inverter's, so the trip
* on A stays near 0.55 of the rail.
xn2a B A VSS VSS    sg13_hv_nmos  w=10u  l=0.6u ng=2
xn2h B HOLD VSS VSS sg13_hv_nmos  w=10u  l=0.6u ng=2
xp2h c HOLD VDD VDD sg13_hv_pmos  w=40u  l=0.5u ng=8
xp2a B A c VDD      sg13_hv_pmos  w=40u  l=0.5u ng=8

* output stage
* The P device charges the 20 switch gates while the discharge is still
* lifting the rail, so it is the widest device of the buffer. It is also
* off with the full rail across it in standby, and its channel and
* gate-induced drain leakage both grow with its width. 120 um leaks
* 0.75 nA at the fast corner, against 1.24 nA at 200 um. At 100 um the
* model's lag, taken on a step to the 3.0 V supply, overstated the
* discharge's first peak at the slow corner by 11%. The small N lets the
* switch go over about 5 ns, which spares the supply a 1 A step in a
* nanosecond on release.
xn3  OUT B VSS VSS  sg13_hv_nmos  w=8u   l=0.6u ng=2
xp3  OUT B VDD VDD  sg13_hv_pmos  w=120u l=0.5u ng=24

.ends fujclamp_buffer
