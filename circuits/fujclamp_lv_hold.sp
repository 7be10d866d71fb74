* ------------------------------------------------------------------
* fujclamp_lv_hold.sp   timed hold of the fired LV clamp
* ------------------------------------------------------------------
.subckt fujclamp_lv_hold VDD VSS A B BD H HB HL

* fire sense
xni  ab A VSS VSS  sg13_lv_nmos  w=1u   l=0.13u ng=1
xpi  ab A VDD VDD  sg13_lv_pmos  w=2u   l=0.18u ng=1

* set switch
* H is set straight from the rail. The 3.3 V hold's threshold drop
* would leave H at 0.6 V on a 1.08 V rail, barely above the sense trip.
xps  H ab VDD VDD  sg13_lv_pmos  w=4u   l=0.18u ng=1

* set while fired, one shot
* B low with BD still high marks the time from firing until the detector
* reset turns on, and this pair finishes the set then.
xnn  bn BD VSS VSS sg13_lv_nmos  w=0.5u l=0.13u ng=1
xpn  bn BD VDD VDD sg13_lv_pmos  w=1u   l=0.18u ng=1
xpf  f B VDD VDD   sg13_lv_pmos  w=2u   l=0.18u ng=1
xpg  H bn f VDD    sg13_lv_pmos  w=2u   l=0.18u ng=1

* start level
* Two thresholds to ground fix where H starts (about 1 V), so the hold
* does not follow the rail that the event holds.
xk1  H H k VSS     sg13_lv_nmos  w=1u   l=0.13u ng=1
xk2  k k VSS VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1

* release
* B rises as the hold runs out, and dumping H then keeps the rail's jump
* from coupling H back over the trip. In standby this device holds H at
* ground against the off set devices' leakage.
xnr  H B VSS VSS   sg13_lv_nmos  w=0.5u l=1u   ng=1

* hold sense
* The weak P puts the trip near one threshold whatever the rail.
xnh  HB H VSS VSS  sg13_lv_nmos  w=2u   l=0.13u ng=1
xph  HB H VDD VDD  sg13_lv_pmos  w=0.5u l=2u   ng=1

* hold output, raised only while fired
* On release the rail jumps back within a nanosecond and HB, with only
* its weak P, lags it, so a plain inverter here drove HL up again for
* 2 ns and the clamp let go twice. The P in series with B lets HL rise
* only while the NOR holds B low, which it does from the firing on. The
* pair is wide enough that HL rises 0.43 ns after A on the overshoot at
* the fast corner, against 0.51 ns for the lone 2 um P.
xnl  HL HB VSS VSS sg13_lv_nmos  w=1u   l=0.13u ng=1
xpl  HL HB e VDD   sg13_lv_pmos  w=4u   l=0.18u ng=1
xpe  e B VDD VDD   sg13_lv_pmos  w=12u  l=0.18u ng=2

* first stage blanked while reset
* The rail's jump on release couples BD up with it, so the reset P stays
* only about 0.8 V on and lets X lag the rail by 0.5 V, beyond the first
* stage's trip. A 3.0 V overshoot then fired the clamp again at each
* release. This inverter holds A low while BD stands a threshold below
* the rail. Its P must win against the N's full BD gate drive during the
* jump, so the N is a stack of two short devices, whose gates tunnel far
* less from the megohm node than one long device.
xpr  r BD VDD VDD  sg13_lv_pmos  w=1u   l=0.18u ng=1
xnq1 r BD q VSS    sg13_lv_nmos  w=0.15u l=0.13u ng=1
xnq2 q BD VSS VSS  sg13_lv_nmos  w=0.15u l=0.13u ng=1
xna  A r VSS VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1

* hold timer
* The 3.3 V hold's 2.25 MOhm on 0.41 pF, the detector's rhigh and
* cap_cmim, so the hold tracks the detector over the corners. A fired
* clamp holds a 1.08 V rail near 0.8 V at the slow corner, where the sense
* trip falls to about 0.27 V, so the hold there lasts three times the fast
* corner's. 0.41 pF holds a sustained overshoot for 0.56 us at the fast
* corner and lets go 1.87 us after a 400 ns one at the slow corner.
xr  H VSS VSS      rhigh     w=0.5u l=694.5u b=0
xc  H VSS          cap_cmim  w=16.4u l=16.4u

.ends fujclamp_lv_hold
