* ------------------------------------------------------------------
* fujclamp_detector.sp   RC edge detector for the clamp trigger
* ------------------------------------------------------------------
.subckt fujclamp_detector VDD VSS X

* rail to sense node
* 231.5 um of rhigh at w 0.5 um is 750 kOhm at 27 C with the kit's
* effective width, so tau is 1.0 us with the capacitor below.
xr  VDD X VSS  rhigh     w=0.5u l=231.5u b=0

* sense node to ground
xc  X   VSS    cap_cmim  w=29.8u l=29.8u

.ends fujclamp_detector
