* ------------------------------------------------------------------
* fujclamp_buffer.sp   tapered three-inverter gate driver
* ------------------------------------------------------------------
.subckt fujclamp_buffer VDD VSS IN OUT

* first stage
* P four times N sets the trip near 0.55 of the rail. Every gate here
* holds the rail, so N stays at L 0.6 um and P at 0.5 um.
xn1  a IN VSS VSS  sg13_hv_nmos  w=2u   l=0.6u ng=1
xp1  a IN VDD VDD  sg13_hv_pmos  w=8u   l=0.5u ng=1

* second stage
* Taper from inv1 to inv3: N 2, 10, 40 um and P 8, 20, 200 um.
xn2  b a VSS VSS   sg13_hv_nmos  w=10u  l=0.6u ng=2
xp2  b a VDD VDD   sg13_hv_pmos  w=20u  l=0.5u ng=4

* output stage
* The P device charges the 20 switch gates while the discharge is still
* lifting the rail, so it is the widest device of the buffer.
xn3  OUT b VSS VSS sg13_hv_nmos  w=40u  l=0.6u ng=8
xp3  OUT b VDD VDD sg13_hv_pmos  w=200u l=0.5u ng=40

.ends fujclamp_buffer
