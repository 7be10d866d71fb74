* ------------------------------------------------------------------
* fujclamp_hold.sp   timed hold of the fired clamp
* ------------------------------------------------------------------
.subckt fujclamp_hold VDD VSS A B H

* fire sense
* A is the buffer's first stage, high only while the detector fires.
xni  ab A VSS VSS  sg13_hv_nmos  w=4u   l=0.6u ng=1
xpi  ab A VDD VDD  sg13_hv_pmos  w=8u   l=0.5u ng=1

* set switch and threshold drop
* The fired clamp pulls the rail down within two nanoseconds, so the set
* must lift H to the rail within one. The diode-connected P leaves H a
* threshold below the rail, so a ramp below 1 V that half arms the
* trigger cannot set the hold. Its drain junction then holds H one diode
* above the rail once the rail drops.
xps  m ab VDD VDD  sg13_hv_pmos  w=20u  l=0.5u ng=2
xpd  H H m VDD     sg13_hv_pmos  w=20u  l=0.5u ng=2

* release
* B rises as the hold runs out. Dumping H then makes the release
* regenerative, so a rail that jumps on release and couples into H cannot
* leave the buffer half on. The set device overpowers it for the fraction
* of a nanosecond before B falls on firing.
xnr  H B VSS VSS   sg13_hv_nmos  w=2u   l=0.6u ng=1

* hold timer
* H decays to ground, so a rail that jumps up on release cannot
* restart the hold. The same rhigh and cap_cmim as the detector keep
* the hold a fixed share of the detector's time constant at every corner.
xr  H VSS VSS      rhigh     w=0.5u l=694.5u b=0
xc  H VSS          cap_cmim  w=17.3u l=17.3u

.ends fujclamp_hold
