* ------------------------------------------------------------------
* fujclamp_lv_buffer.sp   tapered LV gate driver with hold input
* ------------------------------------------------------------------
.subckt fujclamp_lv_buffer VDD VSS IN HOLD A B OUT

* P devices at L 0.18 um
* An LV PMOS at L 0.18 um leaks 0.7 nA per um off at the fast corner,
* against 2.5 nA at 0.13 um, for 40% less drive. Every P here is off with
* the full rail across it in standby.

* first stage, absolute trip
* The P is about a hundred times the N, so A rises once the rail stands
* 0.5 to 0.65 V above IN, whatever the rail. A powered rail then fires
* that far above its supply, where a plain inverter waited for about
* twice the supply. The N's gate sits on the megohm detector node and
* tunnels, so it keeps the smallest gate that is still weak: 0.3 um by
* 4 um drew 6 nA from IN at the fast corner. The P's width sets how fast
* A lifts the NOR. At 6 um the powered peak is 2.21 V at the fast corner,
* against 2.36 V at 3 um, for about 1.5 nA more standby current there.
xn1  A IN VSS VSS   sg13_lv_nmos  w=0.15u l=0.5u ng=1
xp1  A IN VDD VDD   sg13_lv_pmos  w=6u   l=0.18u ng=1

* second stage, NOR of fire and hold
* The hold input only keeps B low once the fire input has pulled it down,
* so its N is small. On a supply ramp below 0.3 V every stage sits
* half way, and at 4 um this N let B follow the rail down, which drove
* 7.9 uA through the switch at ff, 70 C, wcs passives (5.0 uA at 1 um).
xn2a B A VSS VSS    sg13_lv_nmos  w=4u   l=0.13u ng=1
xn2h B HOLD VSS VSS sg13_lv_nmos  w=1u   l=0.13u ng=1
xp2h c HOLD VDD VDD sg13_lv_pmos  w=16u  l=0.18u ng=4
xp2a B A c VDD      sg13_lv_pmos  w=16u  l=0.18u ng=4

* output stage
* The P charges about 4 pF of switch gate while the discharge lifts the
* rail. The rail bus holds the pad 0.3 V above the gate's own rail at 1 A,
* so the gate passes 90% of the pad only in the first 2 ns, before the
* current peaks. At 40 um it reached 0.901 of the pad at the fast corner,
* at 80 um 0.921, for 22 nA more standby current. The N keeps a tenth of
* the P's width, which holds the gate down while a slow supply ramp
* leaves every stage half way.
xn3  OUT B VSS VSS  sg13_lv_nmos  w=10u  l=0.13u ng=2
xp3  OUT B VDD VDD  sg13_lv_pmos  w=80u  l=0.18u ng=16

.ends fujclamp_lv_buffer
