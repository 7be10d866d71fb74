* ------------------------------------------------------------------
* fujclamp_detector.sp   RC edge detector with reset while fired
* ------------------------------------------------------------------
.subckt fujclamp_detector VDD VSS B X

* rail to sense node
* 231.5 um of rhigh at w 0.5 um is 750 kOhm at 27 C with the kit's
* effective width, so tau is 1.0 us with the capacitor below.
xr  VDD X VSS  rhigh     w=0.5u l=231.5u b=0

* sense node to ground
xc  X   VSS    cap_cmim  w=29.8u l=29.8u

* reset while fired
* B is low while the clamp is on. The bypass keeps X on the rail, so the
* jump of a held rail back to the supply on release is not a new edge.
* 750 kOhm and 0.13 pF delay the bypass by about 25 ns, so the hold is
* set before X rises, and keep it on for about 150 ns after release. The
* capacitor goes to the rail, not to ground, so that a rail edge moves
* the bypass gate with it and cannot turn the bypass on.
xrd B   bd VSS     rhigh     w=0.5u l=231.5u b=0
xcd VDD bd         cap_cmim  w=9.3u l=9.3u
xpb X   bd VDD VDD sg13_hv_pmos  w=40u  l=0.5u ng=8

.ends fujclamp_detector
