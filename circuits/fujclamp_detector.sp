* ------------------------------------------------------------------
* fujclamp_detector.sp   RC edge detector with reset while fired
* ------------------------------------------------------------------
.subckt fujclamp_detector VDD VSS HB BD X

* rail to sense node
* 231.5 um of rhigh at w 0.5 um is 750 kOhm at 27 C with the kit's
* effective width, so tau is 1.0 us with the capacitor below.
xr  VDD X VSS  rhigh     w=0.5u l=231.5u b=0

* sense node to ground
xc  X   VSS    cap_cmim  w=29.8u l=29.8u

* reset while held
* HB is low while the hold is set, which only a full firing does, so a
* slow edge that half arms the trigger cannot disarm itself. The bypass
* keeps X on the rail, so the jump of a held rail back to its supply on
* release is not a new edge. 150 kOhm and 0.13 pF turn it on a few
* nanoseconds after firing, once the hold is set, and off 7 to 16 ns after
* release. A rail still recovering through its supply's resistance then
* fires the clamp again (datasheet section 6.3). With 750 kOhm it stayed
* on 120 to 280 ns, and a second discharge 50 ns after a release met a
* blind detector and reached 10.7 V. The capacitor goes to the rail, not
* to ground, so that a rail edge carries the bypass gate with it and
* cannot turn the bypass on. The 40 um bypass keeps X within the trip
* while a released rail jumps by up to 5 V in a nanosecond.
xrd HB  BD VSS     rhigh     w=0.5u l=46.3u b=0
xcd VDD BD         cap_cmim  w=9.3u l=9.3u
xpb X   BD VDD VDD sg13_hv_pmos  w=40u  l=0.5u ng=8

.ends fujclamp_detector
