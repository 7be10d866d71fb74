* ------------------------------------------------------------------
* fujclamp_hold.sp   timed hold of the fired clamp
* ------------------------------------------------------------------
.subckt fujclamp_hold VDD VSS A B BD H HB HL

* fire sense
* A is the buffer's first stage, high only while the detector fires. Twice
* inv1's size, so it loads A little and still pulls ab down in a fraction
* of a nanosecond.
xni  ab A VSS VSS  sg13_hv_nmos  w=4u   l=0.6u ng=1
xpi  ab A VDD VDD  sg13_hv_pmos  w=8u   l=0.5u ng=1

* set switch and threshold drop
* The diode-connected P leaves H a threshold below the rail, so a ramp
* below 1 V that half arms the trigger cannot set the hold. At 20 um each
* they lift H to 2.1 to 2.5 V in the half nanosecond that A is high on the
* overshoot at tt and fast. At the slow corner A stays below half the rail
* and the pair below does the set.
xps  m ab VDD VDD  sg13_hv_pmos  w=20u  l=0.5u ng=2
xpd  H H m VDD     sg13_hv_pmos  w=20u  l=0.5u ng=2

* set while fired, one shot
* The fired clamp pulls the rail below X within a nanosecond or two, so A
* can fall before H is up. B low with BD still high marks the 6 to 13 ns
* from firing until the detector reset turns on, and this pair finishes
* the set then. BD falls once H is up, so the pair cannot hold H up by
* itself. Half the first set's width completes the set within that window
* at every corner, the slow overshoot included, where A stays below half
* the rail. The inverter on BD drives only its gate.
xnn  bn BD VSS VSS sg13_hv_nmos  w=1u   l=0.6u ng=1
xpn  bn BD VDD VDD sg13_hv_pmos  w=2u   l=0.5u ng=1
xpf  f B VDD VDD   sg13_hv_pmos  w=10u  l=0.5u ng=2
xpg  m bn f VDD    sg13_hv_pmos  w=10u  l=0.5u ng=2

* start level
* Two thresholds to ground fix where H starts (about 1.8 V), so the hold
* does not follow the rail that the event holds, which spans 1.7 to
* 3.2 V. They move with the hold sense's trip over temperature and process.
* At 2 um they sink the set's excess quickly and pass nanoamps below it.
xk1  H H k VSS     sg13_hv_nmos  w=2u   l=0.6u ng=1
xk2  k k VSS VSS   sg13_hv_nmos  w=2u   l=0.6u ng=1

* release
* B rises as the hold runs out. Dumping H then keeps a rail that jumps on
* release from coupling H back over the trip. The set devices overpower
* this weak device for the fraction of a nanosecond before B falls.
xnr  H B VSS VSS   sg13_hv_nmos  w=1u   l=2u   ng=1

* hold sense
* The weak P (1/2 against an N of 4/0.6) puts the trip near one threshold
* whatever the rail, so the hold ends at a fixed share of the start level.
* HB also times the detector reset, and HL, a plain inverter, drives the
* buffer's NOR input.
xnh  HB H VSS VSS  sg13_hv_nmos  w=4u   l=0.6u ng=1
xph  HB H VDD VDD  sg13_hv_pmos  w=1u   l=2u   ng=1
xnl  HL HB VSS VSS sg13_hv_nmos  w=2u   l=0.6u ng=1
xpl  HL HB VDD VDD sg13_hv_pmos  w=4u   l=0.5u ng=1

* hold timer
* H decays to ground, so a rail that jumps up on release cannot restart
* the hold. 694.5 um of rhigh is 2.25 MOhm, three detector resistors, which
* keeps the capacitor small enough for the set. The same rhigh and cap_cmim
* as the detector make the hold track the detector's time constant over the
* corners. 0.68 pF balances the shortest hold (0.64 us of a sustained
* overshoot, fast corner) against the latest release (1.67 us after a
* 400 ns overshoot, slow corner), both with the 150 kOhm detector reset.
xr  H VSS VSS      rhigh     w=0.5u l=694.5u b=0
xc  H VSS          cap_cmim  w=21.2u l=21.2u

.ends fujclamp_hold
