# fujclamp design failures

Each entry is a failure met while designing, with its cause and the fix.
Figures come from the schematic at the corner named. Those not made by a
bench or a make target come from DC runs of single devices outside CI, as
said in the entry. Entries 4 to 17 come from `signoff sim` runs of the
named bench or from runs of the design review's decks, outside CI, on the
circuit as it then stood.

## 1 Diode unit dropped 2.3 V at 10 mA

The planned unit, one sg13_hv_pmos of 20 fingers of 2.5 um at L 0.45 um,
needed 2.29 V for 10 mA at tt in a DC sweep, where the plan expected about 1.2 V for
250 mA. The kit's HV PMOS card has a bulk network whose resistances grow
with fingers per device over width (rbulko 0.002 ng/w, rwello 0.001 ng/w),
so narrow fingers in one device starve the drain junction. The fix is a
unit of 20 single-finger devices of 50 um at L 0.4 um (m = 20 on the kit
device), which gives 1.48 V at 250 mA. `make well-network` shows the
network's weight: 0.256 A at 1.5 V with the card as shipped, 1.78 A with
the network zeroed.

## 2 Leakage of 1.36 uA at the fast corner

The first top had one pnpMPA a diode, with the emitter area of all 80
drains (1360 um2). The idle bench gave 1363 nA at 3.6 V, 70 C, ff, almost
all of it from the PNPs' base to collector. The model's reverse base
current grows with the square of the emitter area (0.13 nA, 0.52 nA and
2.05 nA at 340, 680 and 1360 um2, 27 C), while its forward currents scale
with the area (DC runs of one pnpMPA). The estimate is now one pnpMPA a drawn drain (17 um2), 160
in all, which leaves the forward currents unchanged to four digits and
gives 23 nA at the fast corner.

## 3 Overshoot transient stopped with timestep too small

With `method=gear reltol=1e-4` the overshoot bench stopped at 5.011 us,
where the clamp fires from the 8 V edge, with trouble at the switch
source node. Gear with the default reltol (1e-3) ran through in about 7 s
on the first circuit. The options of the present benches are in entry 15.

## 4 Clamp oscillated on a powered overshoot

The first circuit met overshoot_release while the switch gate fell through
half the rail 107 times during the 400 ns overshoot at tt (gate_swings in a
`signoff sim` run of the overshoot bench, outside CI). The clamp fired near
6.1 V and pulled the rail, 100 pF behind 10 Ohm, to 2.6 V within a
nanosecond. The detector node still sat at 3.3 V, above the rail, so inv1
let go, the rail climbed back past the trip and the clamp fired again every
3.6 ns. The fix is the hold timer (circuits/fujclamp_hold.sp) and a NOR in
the buffer's second stage. Once fired, the clamp stays on until the hold
node has decayed, whatever the rail does.

## 5 First hold released inside the pulse at the fast corner

The first hold (set by an inverter and a PMOS, 1.0 pF and 750 kOhm, the NOR
releasing near half the rail) held 0.83 us at tt but only 0.35 us at the
fast corner, so the clamp fired a second time within the pulse. Weakening
the NOR's P device on the hold input made the fire pulse on node A shorter,
and the set then lost the race against the collapsing rail. The hold node
reached only 1.1 to 1.9 V, and the slow corner released at 5.21 us. The
fire pulse on A lasts about 2 ns, so the set must finish well within it.
The fix is a hold capacitor of 0.33 pF with 2.25 MOhm (the same time
constant) and a stronger set inverter, which gave holds of 0.72, 1.18 and
1.79 us at fast, tt and slow.

## 6 The hold turned a 20 us ramp into a firing

With the hold in place, ramp_fast gave 2.9 mA at tt and 8.1 mA at the slow
corner. Near 0.7 V of rail the detector lags by 0.25 V, A sits at 0.5 V,
and in subthreshold the set inverter flipped anyway, so the set PMOS lifted
the hold node to the rail and the NOR drove the gate. A source follower on
A as the set cured the ramp but left the hold node a threshold below A,
which peaks near 3.3 V before the rail collapses. The hold then started
from 1.6 V and ended inside the pulse at every corner. The fix keeps the
PMOS set and adds a diode-connected PMOS after it, so the hold node stays a
threshold below the rail. That is nothing at 0.7 V and still 5 V at the 6 V
firing level.

## 7 Slow 20 us ramp fired through the NOR

At the slow corner the ramp still gave 845 uA, and 434 uA once the NOR's P
devices were back at 40 um each. The detector lags by tau times the slope,
about 0.4 V at the slow corner with tau 1.5 us, so near 0.95 V of rail it
stood at 0.59 of the rail and half armed inv1. The first circuit met this
case with a switch gate of only 0.05 V. The hold now carries the gate
through a discharge, so tau no longer has to hold it at 300 ns. The
detector's capacitor is now 1.33 pF (tau 1.0 us), and the slow ramp gives
1.1 uA with the gate below 0.08 V.

## 8 First circuit fired on a 20 us ramp at ff with wcs passives

Run once outside CI before the change of entry 7, the first circuit (tau
1.5 us) gave 1864 uA on the 20 us ramp at the ff corner with wcs passives
and 70 C, the crossing that the design review asked for. The shorter
detector time constant of entry 7 mends it (0.50 uA at that crossing with
the final circuit, in `make crossings`).

## 9 Clamp fired again on every release after a fast turn-on

A supply step of 100 ns through 20 Ohm at the fast corner fired the clamp,
and the hold held the rail near 1.7 V. The detector node relaxed to that
held rail, below the trip of the 3.6 V supply, so each release was a new
edge and the clamp fired about every 0.45 us for as long as the supply
stayed on (finding T1 of the trigger's design review). A timed hold cannot
cure this, because the detector node can never charge above a rail that is
held down. The fix is the detector reset, a PMOS across the detector's
rhigh that keeps the node on the rail while the hold is set and for 120 to
280 ns after release (turnon bench).

## 10 Detector reset turned on by every rail edge

The first reset had its delay capacitor to ground. On any fast rise of the
rail the delayed gate lagged, the bypass turned on and the detector node
followed the rail, so the clamp never fired. The discharge peaked at 9.4 V
at tt and the overshoot passed unclamped. The capacitor now goes to the
rail, so a rail edge carries the bypass gate with it.

## 11 Release into a high rail left the buffer half on

An overshoot that outlasted the hold (two 400 ns pulses 390 ns apart at
tt) let the rail jump from 2.6 V to 7.5 V on release. The jump coupled
about 1 V into the hold node, mostly through the gate of the NOR's P device
on the hold input, whose source is the rail. At that rail the NOR's trip on
the hold node had risen to the same level, so the gate sat at 0.6 V, the
switch carried 20 mA, and the transient stopped with 'timestep too small'.
The NOR no longer sees the hold node (entry 14). A weak NMOS gated by the
second stage dumps the hold node once the second stage rises, so the
rail's jump cannot couple it back over the trip.

## 12 Set lost its race on slow edges

The fired clamp pulls the rail below the detector node within a nanosecond
or two, which ends the firing pulse on A. On an overshoot edge of 200 ns,
or one just above the trip, the hold node reached only 1.75 V, the clamp
let go at 327 ns and the rail sat at 8 V for the rest of the pulse (finding
F2 of the second review). A second set path, open while the second stage is
low and the detector reset has not yet turned on, now finishes the set in
the 35 to 70 ns after firing. Edges up to 200 ns then held the whole pulse
at tt, slow and fast.

## 13 Misread of a truncated run

After entry 12, a 300 ns edge at the fast corner seemed not to fire, with
the trigger held half armed by the detector reset, which was then driven
from the second stage. The run had stopped at 2.38 us with 'timestep too
small' and the report read the truncated file. The reset was moved to the
hold sense in any case, so that only a full firing turns it on. Rerun whole
with that drive, the 300 ns edge at the fast corner still does not fire,
because the detector node stays within the trip (datasheet, section 6).

## 14 Hold followed the rail that the event held

The hold's start was the held rail less a threshold, and the NOR's trip on
the hold node rose with the rail through its strong P pair. Without the PNP
estimates the overshoot held the rail at 3.2 V in place of 2.6 V, and the
release at ff with wcs passives and -20 C came 2.06 us after the pulse,
with 131 mA still flowing at 2 us. Two diode-connected NMOS devices now fix
the start near 1.8 V, and a hold sense with a trip near one threshold (weak
P) decides the release and drives the NOR with a full logic level. The
hold then follows the time constant alone. Its capacitor, 0.68 pF, balances
0.69 us of a sustained overshoot (fast) against a release 1.81 us after a
400 ns overshoot (slow).

## 15 Transients stopped at firing and release

The overshoot bench stopped with 'timestep too small' at one corner or
another as the circuit changed, always where a 1 A switch turned on or off
within a nanosecond, and most often in a pnpMPA estimate (a level-1 model
with a reverse beta of 1.5e-4) or at the release into an 8 V source. The
turnon bench stopped likewise when a planted fault made the clamp fire
again and again. Every bench now runs with the KLU solver. The overshoot
bench uses trtol 3 with reltol 2e-3 and its 2 us copy leaves out the PNP
estimates, and the turnon bench uses trtol 1. The output stage's N device
went from 40 um to 8 um, so the gate falls in about 5 ns on release in place
of one. With these, the overshoot bench runs at the three corners and five
crossed corners, and the planted faults give figures at every corner.

## 16 Measurement refused a valid waveform

With the hold input unwired, the overshoot at the slow corner made the gate
swing between 0.6 and 2.4 V on a 4 to 7 V rail, never above half of it,
before the detector reset disarmed the trigger. The measurement required a
release and stopped, so the fault gave no figure at that corner. The
figures now hold for any waveform: the time the gate stays above half the
rail after the pulse is zero when it never is.

## 17 Swapped-detector fault no longer simulates

With the hold and the detector reset, a detector with rhigh and cap_cmim
exchanged makes the clamp fire, hold and let go every 2 us at 0.6 A from a
powered rail, where the first circuit simply stayed on. The idle transient
then stops with 'timestep too small' (at tt, after 10.4 us in the last
sign-off run), so the planted fault gave no figure and was listed as a
miss in signoff/pending. The fault hold_to_rail, a hold
timer returned to the rail, keeps the clamp on without cycling and is
caught by the quiescent row.

The fault is now aimed at turnon_release. The turn-on bench runs 20 us
and ran through with the fault at every corner, where the cycling clamp
draws 218 mA (tt), 184 mA (slow) and 250 mA (fast) 9 to 19 us after the
step (extracted, `signoff sim` of the turnon bench on a patched copy of the
clamp with its reverse units and lower-leakage trigger). The 20 us ramp
bench stopped inside the cycling at tt as the idle bench does.

## 18 Substrate ring painted as a contact

The switch unit's first ring was painted 0.6 um wide in Magic's p+
contact type. Magic takes a contact type as the cut area, so the cuts
reached the diffusion's edge and DRC found 300 Cnt.c and 304 Cnt.g2
errors. The ring is now 0.8 um of p+ diffusion with Metal1 inset by 0.1 um
and the contact type inset by 0.22 um.

## 19 Reset device's n+ ring against its gates

The detector's reset P device, drawn with its n-well ring and gate
contacts on the top side only, put the ring too close to the gate ends,
and DRC failed pSD.i and pSD.i1. Gate contacts at both ends keep the ring
0.4 um off the gates.

## 20 rhigh without its blocking layers

Magic writes rhigh without nSD and EXTBlock, and the detector's LVS failed
with no rhigh in the layout. A KLayout step after Magic
(scripts/gds_resistor_layers.py) draws both layers over each rhigh cell,
from its own pSD and SalBlock.

## 21 One Metal3 plate over the diode unit

A single Metal3 plate for the anode of the diode unit broke the kit's
30 um limit on unslotted metal (Slt.c). The anode is now five strips of
9.6 um.

## 22 Overshoot bench stopped on the extracted cells

With the drawn cells simulated from their extraction, the 2 us copy of
the overshoot bench stopped with 'timestep too small' at the fast corner,
at its release into 8 V (5.68 us), and the three overshoot rows got no
figure there. reltol 1e-3 with trtol 3 mended that, but the planted hold
fault then stopped at the slow corner at its second firing (5.04 us),
so the fault gave no figure there either. Putting the top's 0.2 pF gate
wire load back let it run, which is no mend, because the drawn units
now carry that wiring. trtol back at its default of 7, with reltol 1e-3,
ran the bench and the fault through at the three corners, but the 2 us
copy then stopped at its release at ff with wcs passives at -20 C in
`make crossings`. A step of at most 2 ns with the default controls runs
the bench at the three corners and the five crossed corners, and the
planted hold fault at the three corners. The trapezoidal method ran too
but gave 61 uA of switch current after the release at the slow corner, a
ringing of the method, where gear gives 0.025 uA.

## 23 Switch unit over its budget at a crossed corner

At ss with bcs passives and 70 C, outside the sign-off corners, the switch
unit drops 1.512 V at 1/20 A with a 5 V gate, 12 mV over its 1.5 V share of
the peak-rail budget, because the slow hot channel is weakest there. The
clamp's peak rail at that corner is 5.17 V, within the 5.3 V design target.
Not mended: a wider unit costs hot leakage and area. It is listed in
signoff/pending.

## 24 Layout fault refused by its own build

The first switch_ring fault rebuilt the whole drawn set with `make gds`,
whose extraction runs the match, and the unit without its ring does not
match its schematic. The build stopped, which is no catch. The fault now
rebuilds only the unit's GDS, and DRC (LU.b) catches it.

## 25 Hold bench stopped on a hard gate model

The hold's unit bench first modelled the buffer's NOR as a B-source that
switches in one step, and the fast corner stopped with 'timestep too
small' as HL fell and closed the loop through the release device. The
NOR now switches over about 0.1 V around half the rail (a tanh).

## 26 Model switch cut by limexp

The model's switch first took its smooth overdrive as ln(1 + limexp(x)).
OpenVAF's limexp turns linear above an argument near 80, which a 4 V gate
passes at n Vt of 39 mV, so the overdrive lost 0.2 V and the model's rail
at 1 A read 5.2 V where the fitted law gives 4.7 V. The overdrive now uses
exp in the form x + ln(1 + exp(-x)), which cannot overflow.

## 27 Model switch current sign

A channel-length factor (1 + lambda Vds) on a negative Vds turned the
model's switch current positive below -1/lambda, and the operating point
found a false solution with the rail at -14.9 V under a forward current.
The channel is now symmetric: it takes the lower of drain and source as
its source and the magnitude of Vds.

## 28 Model first peak above the transistors'

The first model held the gate as a state node that drew nothing from the
rail, and its buffer lag came from the powered buffer's input-to-output
delay (1.2 ns). The rail then rose unloaded and the model's first peak
reached 6.6 V at tt, against 3.8 V on the transistors, for a 41% error.
The gate is now the switch array's gate capacitance, charged from the
rail, and the lag is measured as it acts in a discharge: an unpowered
buffer whose rail steps while its input stays low (0.6 ns). The error at
1.5 kV is now 0.8 to 3.0%.

## 29 Idle bench stopped at -20 C on the fast process

The leakage sweep's idle run at ff, 3.6 V, bcs passives and -20 C stopped
with 'timestep too small' at 3.3 us, during the supply ramp, at a node of
the clamp copy without the PNP estimates. With reltol 1e-4 in the bench
the point gave 1.27 nA, and the figures at tt, slow, fast and 0 C agreed
with the default's to four digits. Not mended: the same option let the
planted detector_swapped_in_cell fault's idle run crawl through the
cycling clamp for more than 20 minutes in CI (it had stopped after 6 us),
which took CI past its 30 minutes. The sweep keeps the point as 'no
figure'.

## 30 No path for a negative discharge

With VDD driven negative against VSS by the hbm bench's network (source
reversed, -1.5 kV), the string's junctions block, the switch's body diode
leads only to n2, and only the trigger's n-wells on the rail conduct. The
hbm_negative bench on the extracted cells with the reverse units left out
(the planted fault reverse_unit_missing, `signoff sim` at tt, slow and
fast on a patched copy) gave -40.3 to -41.7 V with the PNP estimates and
-79.5 to -81.1 V without them. The fix is four reverse units of three kit
diodevss_2kv each between the rail and a VSS bus of its own (0.2 Ohm
estimate), which hold the rail at -1.21 to -1.23 V at the same corners.

## 31 Kit ESD diode not recognised in the drawn unit

The kit's Magic script for diodevss_2kv stops on its last line, which
reads 'set units' where 'units' is meant, after the cell is painted. The
painted cell also lacks the ESD recognition layer (99/30), so the kit's
KLayout deck found no device, and signoff's lvs reported that the ports
K and SUB had no label on a shape. The unit now reads the kit's own cell
from sg13g2_pr.gds with `gds readonly true`, which keeps that layer, and
the kit's generator arrays it. DRC and LVS then pass.

## 32 Reverse unit refused by signoff's extract

Magic does not extract the kit's ESD diodes, and `signoff extract`
stops with "Magic can't extract the diodevss_2kv" for such a cell. The
build now extracts it in two parts (scripts/extract_esd.sh): Magic gives
the wiring capacitance, the kit's KLayout deck gives the devices, and
scripts/fold_extracted.py joins them in the kit subcircuit's terminal
order. signoff's lvs still matches the layout, through the kit's deck.

## 33 Kit clamp copy taken for the kit's cells

The first copy of the kit's rail clamp kept the kit's subcircuit names.
signoff took them for the kit's own cells, looked for their schematics in
circuits/ and ran no bench. The copy's subcircuits are now named with kit_
in place of sg13g2_, which also marks that their ports differ from the
kit's.

## 34 Kit clamp benches refused for the unused supply

signoff refused the whole comparison run because the kit clamp's hbm deck
never uses {vdd} and no row gave the reason. The generated configuration
now carries each of the project's rows on those benches as a stretch row
with the row's own reason.

## 35 Turn-on cost check stopped a planted fault's row

The first turn-on cost required the clamp's own charge, less its settled
current, to be above zero. Under the planted fault reset_gate_on_rail the
clamp still cycles from 9 to 19 us after the step at the fast corner, so
the settled current read 93 mA, the own charge read -5.3 nC and the post
failed. turnon_release then got no figure, which is no catch. Only the
charge into the clamp as a whole must now be above zero. The row then
reads 274,791 uA at the fast corner and is missed, in `signoff sim
signoff/fujclamp.toml turnon` on the extracted cells of a copy with the
fault applied, outside CI.

## 36 PNP estimates read the n-well leakage 17 times high

The 160 kit pnpMPA devices of entry 2 (a=17p, one a drain) gave 22.2 nA at
the fast corner, 17.5 nA of it into the string's n-wells (extracted, idle
bench). ngspice 45 applies a bipolar's area twice to its reverse
base-collector current. At 3.58 V, 70 C and hbt_bcs, with gmin at 1e-15 so
that it does not hide the junction, one pnpMPA of a=17p leaks 106.1 pA and
one of a=1p 0.374 pA, a ratio of 284 where the area gives 17. Forward
currents grow with the area. The estimate is now one device a unit: the
kit's pnpMPA card with its area terms folded in, placed at area 1, for the
unit's 340 um2 of drains and 1536 um2 of n-well. It leaks 125 pA a unit,
1.0 nA for the eight, and its forward currents match the twenty kit
devices to four digits (7.161 mA of collector current at 0.8 V). The kit's
n-well diode models on the drawn n-well give less: 0.68 nA for the eight
units with dsub_2kv_mod and 0.033 nA with ddnwpsub. The idle bench now
reads 5.17 nA at the fast corner (extracted), and the hbm figures with the
estimates moved by at most 9 mV (peak_v_pnp 3.266 to 3.257 V at fast, the
first peak by 2 mV). Figures from `make pnp-scaling` and from `signoff sim`
runs of the idle and hbm benches at tt, slow and fast.

## 37 gmin counted as n-well leakage

Each pnpMPA carries ngspice's gmin across its base-collector junction and
across its implicit substrate node, 3.58 pA each at 3.58 V, and m
multiplies both: one a=1p device with m=17 passes 60.9 pA to the
simulator's ground beside 6.4 pA of junction current (`make pnp-scaling`).
The 160 estimates of entry 2 added 1.14 nA to the supply current at the
fast corner (22.21 nA against 21.07 nA with gmin 1e-15, extracted). The
area-linear estimate written as a=1p with m would have put 9.8 nA to
ground through its 2720 copies. With one device a unit, gmin 1e-15 lowers
the idle figure by 0.057 nA (5.175 to 5.117 nA), and the idle bench
reports the part that reaches the simulator's ground as gmin_na.

## 38 Hot leakage no lower than the kit's rail clamp

With the estimate of entry 36 the clamp drew 5.17 nA at 3.6 V, 70 C and the
fast corner (extracted), about what the kit's plain rail clamp draws there,
and the string's standby drop of 6 and 5 mV spared the switch nothing. The
idle bench put 2.53 nA in the switch, 1.24 nA in the buffer's off output
PMOS, 1.03 nA in the n-wells and 0.16 nA in the hold. Four changes were
tried. Each was run with `signoff sim` of the idle bench at the fast corner
and of the hbm bench at tt, slow, fast and at ss with bcs passives at 70 C
(the slow hot crossing), on the extracted cells.

| Change | Supply at fast (nA) | Peak, slow hot crossing (V) | Gate t90 there (ns) | Kept |
|--------|---------------------|-----------------------------|---------------------|------|
| none | 5.17 | 5.170 | 1.26 | |
| output PMOS 200 to 100 um | 4.55 | 5.196 | 2.77 | yes, later 120 um |
| switch unit at L 0.7 um and 115 um, in place of L 0.6 um and 100 um | 3.89 | 5.176 | 4.18 | yes |
| output PMOS 100 to 80 um | 3.76 | 5.194 | 11.7 | no |
| output PMOS 100 to 120 um | 4.01 | 5.165 | 3.11 | yes |

The output PMOS leaks through its channel (0.70 nA at 200 um) and by
gate-induced drain leakage (0.55 nA), and both grow with its width, while
a longer channel would cut only the first. In one-device runs the switch
at L 0.7 um leaks 2.00 nA for each ampere it carries at ss, 70 C, a 5 V
gate and 1.5 V of drain, against 2.65 nA at L 0.6 um. A unit 15% wider
therefore holds the peak, and it meets its own row at the slow hot
crossing, which entry 23 left open (1.487 V at 1/20 A). Its 20 units
present 7.4 pF of gate to 5 V (extracted, tt), within the buffer bench's
7.5 pF load. The third change was dropped. The gate then follows the
rising rail at 0.89 of it, so t90 at the slow hot crossing jumps from
4.2 ns to 11.7 ns for 0.13 nA. The output PMOS was then widened to
120 um, because at 100 um the model no longer agreed with the
transistors (entry 39). The clamp now draws 4.01 nA at the fast corner.

## 39 Model peak 10.7% over the transistors at the slow corner

With the output PMOS at 100 um and the switch of entry 38, the model
bench at the slow corner gave a peak of 5.05 V at 1.5 kV against 4.56 V
on the transistors, so model_agreement read 10.66% (`signoff run
signoff/fujclamp.toml --only spec`, extracted). The model charges the gate
through one lag, which the model bench takes from the buffer's response
to a step of the rail to the corner supply, 3.0 V at the slow corner
(1.11 ns). In a discharge the rail reaches 4 to 5 V within half a
nanosecond and the output PMOS charges the gate faster, so the model's
first peak (5.05 V at 0.66 ns) stood above the transistors' (4.27 V).
At 120 um the lag is 0.98 ns and the model gives 4.73 V against 4.56 V
(3.8%, `signoff sim` of the model bench at the slow corner). A lag taken
on a step to the discharge's rail would remove the model's dependence on
the buffer's strength at the corner supply.

## 40 Idle bench stopped during the supply ramp

With one estimate device a unit, the leakage sweep's idle run at 27 C on
the fast process stopped with 'timestep too small' at 2.78 us, during the
supply ramp (rail at 0.50 V), with the trouble reported in a PNP
estimate. Changes of no weight to the figure (the estimate's IRB or ISC
left out, its fc raised to 0.9, a first step of 0.1 us) moved the stop
elsewhere: to tt at 3.22 and 3.48 us, to -20 C at 3.32 us, and with fc at
0.9 to the overshoot bench's 2 us copy at the fast corner. Every stop came
after steps of 0.5 us or more into the trigger's wake-up near 0.5 V of
rail, while the string's nodes float. The same deck ran through with the
step held below 0.25 us. The idle bench now holds short steps for the
ramp alone with the edges of a pulse train of 80 periods of 0.25 us, and
the estimate keeps the kit's card. The bench then ran through at the
sweep's five temperatures, the three sign-off corners, the five crossed
corners and 14 further combinations of process, supply and temperature,
and again with the estimate's ISC and IRB left out (`signoff sim` runs,
extracted). Its figures moved by at most 0.3 pA.

The first trigger copy took its supply through 1 Ohm, and its probes
then read up to 300 pA of noise from sample to sample. The node behind
the resistor moves within the solver's voltage tolerance, and the cells'
capacitance turns that into current. The copy now takes the supply
source's own node, and each probe reads steady to 0.2 pA.

## 41 Ramp-time sweep stopped at a firing ramp

With the reverse units and the lower-leakage trigger, the ramp-time sweep
stopped at the slow corner on its third ramp (1.41 us, which fires the
clamp) with 'timestep too small' at the rail, so the corner gave no
minimum ramp time. The ramp_fast bench now runs with trtol 1, as the
turn-on bench does for a firing. The same ramp then ran through (459 mA,
a clear failure), and the sweep found 8.92 us at the slow corner. The
tighter control raised the 20 us ramp's switch peak from 0.51 to 0.65 uA
(tt), 0.75 to 1.05 uA (slow) and 0.24 to 0.27 uA (fast), so the default
control had been reading it low (`signoff sim` of the ramp_fast bench,
extracted).

## 42 Turn-on bench stopped in a reverse unit under a planted fault

With the reverse units in the top, the planted fault reset_gate_on_rail
(the detector reset never turns on, so the clamp fires on every release)
stopped the turnon bench at the fast corner with 'timestep too small' in a
diodevss_2kv of a reverse unit, after 15.1 us of cycling, so the sign-off
run's faults check counted no catch. The bench now holds its step at
5 ns or less. The faulty clamp then ran through with 21 firings and
233 mA 9 to 19 us after the step at the fast corner, and a step of 2 ns
gave the same figures. The clean clamp's turn-on figures moved only in
their fifth digit, and the in-cell swapped-detector fault is still caught
at every corner (`signoff sim` of the turnon bench on the clean clamp and
on patched copies, extracted). At tt and slow the faulty clamp fires twice
and then stays off, so only the fast corner catches this fault.

## 43 The 1.2 V overshoot bench stopped at the slow corner

The first run of the 1.2 V clamp's overshoot bench, with the 3.3 V deck's
controls (default truncation, steps of at most 2 ns), stopped at the slow
corner with 'timestep too small' in a diodevss_2kv of a reverse unit in the
2 us copy, 6.5 ns into the overshoot. trtol 1, a step of at most 1 ns and
reltol 1e-4 each ran through, with the same figures within 2%. The 1.2 V
deck now runs with trtol 1, as the ramp and turn-on decks do (`signoff sim`
of the overshoot bench, schematic).

## 44 The 1.2 V hold outlasted the release row at the slow corner

The first 1.2 V hold took the 3.3 V hold's 0.68 pF on 2.25 MOhm. At the
slow corner it kept the clamp on 2.97 us after a 400 ns overshoot, so the
switch still drew 40.9 mA 2 to 4 us after it, against the 10 uA row. The
fired clamp holds the 1.08 V supply's rail near 0.79 V through 10 ohm, and
on that rail the hold sense trips near 0.27 V at -20 C, so H decays from
1.02 V over 1.3 time constants, and the time constant itself is 2.4 us
with wcs passives at -20 C. At the fast corner the hold was 1.13 us, a
third of the slow one. The capacitor is now 0.41 pF (16.4 um square),
which releases the clamp 1.86 us after the overshoot at the slow corner
and still holds a sustained overshoot for 0.56 us at the fast corner
(`signoff sim` of the overshoot bench, schematic). The old capacitor is
kept as the planted fault lv_hold_capacitor, which the sign-off run
catches on overshoot_release.

## 45 The 1.2 V clamp half on during a 20 us ramp at ff, 70 C and wcs passives

Run once at the crossed corners (`make crossings-lv`, schematic), the
1.2 V clamp drew 33.4 uA through its switch on the 20 us ramp to 1.32 V at
the ff corner with wcs passives and 70 C, against the 10 uA of ramp_20us.
The peak came at 0.26 V of rail, long before the standby leakage of
2.70 uA sets in. The detector node lags the rail by tau times the slope,
about 70 mV with tau 1.0 us and wcs passives, and at that rail the
trigger's inverters work in weak inversion and read a node at 0.64 of the
rail as low. The switch gate then followed the rail to 0.22 V. This is
entry 8 again on sg13_lv. The detector's capacitor was cut from 1.33 pF to
0.80 pF (tau 0.6 us). The table gives the ramp's switch peak at each
detector capacitor (`signoff sim` of the ramp_fast bench, schematic;
the rows with one figure come from the same deck run by hand with the
capacitor changed).

| Detector capacitor | tt (uA) | slow (uA) | fast (uA) | ff, 70 C, wcs (uA) | Kept |
|--------------------|---------|-----------|-----------|--------------------|------|
| 29.8 um square, 1.33 pF | 0.165 | 0.736 | 4.71 | 33.4 | |
| 26.6 um square, 1.06 pF | | | | 14.9 | |
| 23.1 um square, 0.80 pF | 0.147 | 0.399 | 2.70 | 5.88 | yes |
| 21.1 um square, 0.67 pF | | | | 4.00 | |

The 5.88 uA that remains still comes at 0.21 V of rail with the gate at
0.12 V. Every other row figure at tt, slow, fast and the crossed corners
moved by 2% or less. After a turn-on release the detector node now falls
to 0.65 of the rail at worst, against 0.62 before.

## 46 The 1.2 V hold asserted again on release into a long overshoot

The overshoot bench's second copy, whose 3.0 V overshoot outlasts the
hold, lets go twice at every corner (schematic). As the gate falls the
rail jumps from 1.0 V toward 3.0 V within a nanosecond. The hold sense
node HB has only its weak PMOS to follow it, so the inverter after it
sees a low input against the new rail and drives HL up again for about
2 ns. The rail falls back to 1.1 V, and then the clamp lets go for good.
The 400 ns overshoot, released into the 1.2 V supply, lets go once at
every corner. Two fixes cured the second release and were not kept,
because each slowed the hold's set in its race against the fire pulse,
which the collapsing rail cuts to about 0.3 ns. With 24 fF from the rail
to HB, the second stage rose back to 0.56 of the rail at the firing
(0.32 without it) at ff, -20 C and wcs passives, and the overshoot's switch
peak fell from 545 to 447 mA with ff, 70 C and wcs passives. Widening
the NMOS of the inverter after HB from 1 to 4 um gave 0.42 of the rail
there (ngspice runs of the signoff decks with the cells changed,
schematic). The second release stays. A fix must keep HL low on a rail
jump without delaying its rise at the set.

## 47 The 1.2 V gate rise rested on a margin of 0.001

With 20 switch units the LV clamp's hbm bench gave a gate_t90 of 168 ns
at the fast corner, against the gate_rise row's 20 ns, although the gate
stayed within 10 mV of the rail that drives it from 5 ns on. The measure
times the gate against the pad, which the 0.3 ohm rail bus estimate
holds 0.29 V above that rail at 0.97 A. The gate therefore passes 90% of
the pad only briefly, about 2 ns in, before the current peaks: the early
largest ratio is 0.897 with 20 units and 0.901 with 18 units at the fast
corner, so the top's own figure of 1.88 ns rests on a margin of 0.001.
Timed against the rail behind the bus, the gate rises in 0.83 to 1.16 ns
at every count and corner (`make lv-switch-size`, schematic). The top
keeps 18 units, and the buffer's output P went from 40 to 80 um, which
charges the gate while the drop is still small. The gate now reaches
0.921 of the pad at the fast corner and gate_rise reads 0.82 ns there.
The wider P raised the slow-ramp current at ff, 70 C and wcs passives
from 5.9 to 9.8 uA, because every stage sits half way below 0.3 V of
rail. A tenth of the P's width in the output N and a 1 um N on the NOR's
hold input brought it to 5.0 uA (`signoff sim` of the hbm and ramp_fast
benches, schematic). The gate still sits at 0.82 to 0.87 of the pad on
the discharge's plateau, so extra drop on the rail bus from an extraction
narrows this row at the fast corner.

## 48 Kit clamp comparison refused the idle bench's reset probe

The idle bench gained a probe of the detector's reset node (bd) with the
1.2 V clamp, and the kit clamp's copy of the bench had no counterpart for
it, so `make kit-clamp` stopped while writing its decks, before any run.
The kit clamp has no reset, and in standby the node sits on the rail, so
the copy now reads the rail there. A test writes the copy of every
compared bench.

## 49 A discharge into the powered rail peaked above both windows

The powered bench puts the hbm bench's 1.5 kV discharge into the rail
held at the corner supply through 10 Ohm with 50 pF on it. Before the
change below, it gave the figures in the table (`signoff sim` of the
powered bench at each corner, 3.3 V clamp on its extracted cells, 1.2 V
clamp on its schematic).

| Clamp | Corner | Peak rail (V) | First 0.1 A in the switch (ns) | Firings, releases |
|-------|--------|---------------|--------------------------------|-------------------|
| 3.3 V | tt   | 6.81 | 4.34 | 1, 1 |
| 3.3 V | slow | 6.52 | 4.34 | 1, 1 |
| 3.3 V | fast | 7.09 | 4.40 | 1, 1 |
| 1.2 V | tt   | 2.77 | 2.18 | 1, 1 |
| 1.2 V | slow | 2.54 | 2.05 | 1, 1 |
| 1.2 V | fast | 2.96 | 2.26 | 2, 2 |

The detector's first stage was a CMOS inverter on the rail. With the
detector node at the supply it tripped only when the rail reached about
twice the supply, and the switch then took the current 4.4 ns into the
pulse, against the 3.4 ns that 6.5 V from 3.6 V allows (2.3 ns against
1.7 ns for the 1.2 V clamp). In the 3.3 V buffer the first stage's N is now
0.5 um by 8 um against a P of 24 um by 0.5 um, so it trips once the rail
stands about one PMOS threshold above the detector node. The fix is
described in datasheet section 3.

## 50 The first absolute trip fired on a 20 us ramp at ff, 70 C and wcs passives

With inv1's 0.5 um by 8 um N driven from X, as in the trial, every row
held at tt, slow and fast, but the ramp_fast bench at the crossed corner
ff, 70 C and wcs passives drew 3.7 mA through the switch (`signoff sim
crossings/fujclamp_crossings.toml ramp_fast`, extracted). There tau is
1.26 us, X lags a 20 us ramp by 0.23 V, and below about 1 V of rail the
long N, whose gate sat on the lagging X, lost to the wide P. A went high,
the gate followed and the hold set, 4.8 us into the ramp. The N's gate
now holds the rail. In standby nothing changes, since X sits on the rail,
and on a slow ramp the N gains the whole lag over the P. The same run
gave 0.45 uA, the powered peak moved by less than 10 mV, and the leakage
and the smallest firing step did not change (harness runs of the signoff
decks with the folded buffer changed, then the redrawn cell).

The first absolute trip also lengthened the fastest supply ramp that
leaves the clamp off, from 6.7 to 8.9 us to 12.4 to 14.1 us over the three
corners (`make ramp-time` before the change and on the first absolute
trip). A 10 us ramp fired that clamp at every corner with the N driven from
X at any width or length tried, and with the P at 8 um as in the trial.
With the N's gate on the rail the fastest passing ramp is 5.4 to 6.7 us
(`make ramp-time` on the final cells), shorter than before the change.

## 51 The 1.2 V absolute trip: tunnelling, a slow set and a release that fired

The 1.2 V trigger change met four failures on its schematic (`signoff
sim` runs of the LV benches and runs of copies of their decks).

| Case | Figure | Cause | Fix |
|------|--------|-------|-----|
| inv1's N at 0.3 um by 4 um, as in the trial | trigger standby up 8.8% at fast and 35% at slow | the long thin-oxide gate on X draws 6.3 nA of tunnelling current from the megohm node | N of 0.15 um by 0.5 um, and the P widened from 3 to 6 um for speed (2.21 V against 2.36 V powered peak at fast) |
| HL's P in series with a 4 um P on B | HL rose 0.233 ns after A, against 0.175 ns, and the overshoot switch peak fell from 599 to 489 mA at fast | the series part slowed the set | the P on B at 12 um, which gives 0.163 ns |
| the absolute trip on the long overshoot copy | long_swings 2 at tt and 3 at fast | on the jump back to 3.0 V, BD couples up with the rail, the reset P is only about 0.8 V on, and X lags the rail by 0.5 to 0.6 V, past the lower trip | A is held low while BD is a threshold below the rail |
| that blanking inverter with a 0.15 um by 1 um N | trigger standby up 7.2% at tt | gate tunnelling again | two stacked N of 0.15 um by 0.13 um |

The trigger's standby current rose 1.9 to 3.7% in the end, against a
budget of 5%.

## 52 A second discharge around the release was not clamped

The second bench puts a second 1.5 kV discharge into the powered rail
200 ns before, at and 50 ns after the first one's release, in three
copies of the clamp (`signoff sim` of the second bench at each corner).
On the clamp with the absolute trip the rail reached 10.35 to 10.66 V
(3.3 V, extracted, worst at +50 ns) and 3.22 to 4.38 V (1.2 V,
schematic, worst at -200 ns). Three causes show in the waveforms. At
+50 ns the 3.3 V detector reset still holds X on the rail, 120 to 280 ns
after the release, so the clamp never fires. At -200 ns the hold is
within a few per cent of its trip when the discharge lifts the rail, and
the hold sense's weak P, fed from the rail, lifts the trip past H. The
hold then ends 6 to 27 ns into the discharge, and the clamp fires again
only after the rail has jumped. At 0 the discharge meets the falling
gate.

Each attempt below was run on copies of the signoff decks with the cells
changed (3.3 V on the folded extraction, 1.2 V on the schematic), on the
second bench and on the overshoot, turn-on and powered benches.

| Attempt | second_peak (V), tt / slow / fast | What else moved | Kept |
|---------|-----------------------------------|-----------------|------|
| 3.3 V, detector reset resistor 750 to 150 kOhm | 6.98 / 6.82 / 6.84 | the +50 ns and 0 cases now fire at once (4.4 to 5.4 V); the hold is 3 to 5% shorter; every other row held | yes |
| 3.3 V, the hold re-set from the rail over a 20 to 40 ns lag while HB is low, with the shorter reset | 5.17 / 6.60 / 5.39 | the rail rises only about 1.2 V before the hold fails at slow, against a PMOS threshold of 0.9 V, so the re-set comes late; the slow hold grew by 0.4 us, into the overshoot_release window | no |
| 3.3 V, the hold sense's P fed from the rail behind 50 kOhm and 0.76 pF, with the shorter reset | 5.70 / 5.67 / 5.65 | on the 2 us overshoot HB lags the rail's jump to 8 V on release, HL rises again, and the clamp fires two or three times (overshoot_long_firings) | no |
| the same with HL's P also fed from that node | 5.91 / 7.51 / 6.50 | one firing on the long overshoot, but the slow case lost its margin | no |
| 1.2 V, the hold sense's P fed from the rail behind 50 to 300 kOhm | 1.79 / 1.91 / 3.90 to 4.37 | at the fast corner the hold is 0.72 us and runs out during the discharge whatever the sense's lag | no |

A discharge late in the hold ends the hold whatever the sense does,
because the hold's timer does not know that current still flows, and the
rail while held carries no signal of it that the standby budget can
detect: held by the clamp, the rail rises by about a volt from its held
level, and the level of a held rail spans 1.7 to 2.7 V over the corners.
A hold that restarts on a second discharge needs a sense of the rail
against the level before the event, which the reset itself removes. The
row second_peak stays open in both versions with its best figure, 6.98 V
(3.3 V, extracted) and 4.38 V (1.2 V, schematic).

## 53 Three runs that stopped on the changed trigger

Three decks stopped on the clamp with the absolute trip and the shorter
reset, each before it printed a figure. The overshoot bench's operating
point failed outright at tt, where it had taken gmin stepping before. It
now gives ngspice the trigger's standby levels as nodesets, which the
operating point meets at once. The overshoot bench's 2 us copy stopped
with 'timestep too small' on its release into 8 V at ss, -20 C and bcs
passives, which a step of at most 1 ns runs through. The turn-on bench
with the planted detector fault, whose clamp cycles, stopped at tt after
1.1 us, so the fault was not counted as caught. A step of at most 2 ns
runs it through at the three corners, with 185 to 251 mA late in the run,
and the clean bench's figures did not move in the third digit (`signoff
sim` of each bench, and ngspice on copies of the failing runs).
