# fujclamp datasheet

fujclamp is a 3.3 V power-rail ESD clamp on IHP SG13G2 for power-gated
sensor and LED-driver rails. A 2000 um sg13_hv NMOS switch sits under two
forward p+/n-well diodes made of sg13_hv PMOS drains. An rhigh/cap_cmim
detector fires the switch through a tapered three-stage driver on a fast
edge of the rail. A hold timer then keeps the switch on for 0.58 to 1.64 us
after one firing, and a detector reset holds the detector node on the rail
until 7 to 16 ns after the release. A powered rail that recovers within
that time, such as 100 pF behind 10 to 20 Ohm, is therefore held steady
instead of oscillating, and its recovery does not fire the clamp again.
With 10 nF on the rail, or 100 pF behind 50 or 100 Ohm, the clamp fires
again after every hold, as section 6.3 shows. Four reverse units of kit
ESD diodes carry a discharge of the other polarity from VSS to the rail.
The clamp holds a 1.5 kV human-body discharge to 4.69 V at worst, a
-1.5 kV one to -1.23 V, and leaks 4.34 nA at 3.6 V and 70 C. The
detector's first stage trips at a fixed lag of the rail above the detector
node, so a discharge into the powered rail is held to 5.41 V at worst.

All six cells (detector, buffer, hold, diode unit, switch unit and reverse
unit) are drawn in Magic and simulated from their extracted netlists, with Magic's
parallel fingers folded back and every extracted capacitor kept. The top,
which joins the cells with estimated bus resistances and wire loads, stays
a schematic. Each figure below is marked extracted, schematic or model, and
comes from one of the runs in the table below. Figures named sign-off
below come from the spec run, whose rows and figures are those of the
sign-off run without its planted faults.

| Run | Command | Netlist |
|-----|---------|---------|
| sign-off | `signoff run signoff/fujclamp.toml` in CI (`.ci/run` on a clean clone), 2026-12-25 | extracted cells |
| unit sign-off | `signoff run signoff/CELL.toml` for each drawn cell, 2026-12-24, and for the redrawn detector and buffer, 2026-12-25 | extracted cell |
| spec run | `signoff run signoff/fujclamp.toml --only spec`, 2026-12-25, the rows alone without the faults, on the clamp with the absolute trip | extracted cells |
| spec run before the trip | the same run of 2026-12-24, on the clamp before the absolute trip | extracted cells |
| idle at slow | `signoff sim signoff/fujclamp.toml idle --corner slow`, 2026-12-25 | extracted cells |
| unit runs | `signoff sim signoff/CELL.toml BENCH` of each drawn cell at tt, slow and fast, 2026-12-24, the detector and buffer rows from their unit sign-off of 2026-12-25 | extracted cell |
| model bench | the bench `model` within the sign-off run | model, and extracted cells for the transistors |
| leakage sweep | `make leakage-temperature`, 2026-12-25 | extracted cells |
| ramp-time sweep | `make ramp-time`, 2026-12-25 | extracted cells |
| step sweep | `make step-fire`, 2026-12-25 | extracted cells |
| crossings | the benches of `make crossings`, 2026-12-25 (section 7) | extracted cells |
| kit comparison | `make kit-clamp`, 2026-12-25 (doc/kit_clamp.md) | extracted cells; the kit's clamp from its schematic netlist |
| PNP scaling | `make pnp-scaling`, one-device runs, 2026-12-24 | kit pnpMPA and the project's estimate |
| review runs | decks of a review of the ratings (design review, D1), run outside the project and not repeated in it | extracted cells |
| schematic runs | decks run outside CI on the schematic cells before they were drawn | schematic |

## 1 Pins

The clamp has three pins. The limits follow from the structure and from
the benches named in sections 5 to 7.

| Pin  | Function | In operation | Limits |
|------|----------|--------------|--------|
| VDD  | protected rail | 0 V while gated off, 3.0 to 3.6 V while powered | a powered overshoot fires the clamp near 4.8 to 4.9 V (section 6.2), and supply ramps and steps beyond the ratings can fire it (section 2). A 1.5 kV discharge is held to 4.69 V, or 5.41 V on the powered rail, and a -1.5 kV one to -1.23 V (sections 5 and 6.4) |
| VSS  | ground and substrate ties of every cell; the reverse units' anodes over their own bus | 0 V | reference |
| VSSC | source bus of the switch | joined to VSS at the ground pad in use | rises 0.2 V above VSS at 1 A through the estimated bus |

## 2 Ratings and operating conditions

The sign-off corners are listed below. They are the conditions under which
every figure of sections 4 to 9 holds.

| Corner | Process | Supply | Temperature | Passives |
|--------|---------|--------|-------------|----------|
| tt     | tt      | 3.3 V  | 27 C        | typical  |
| slow   | ss      | 3.0 V  | -20 C       | wcs      |
| fast   | ff      | 3.6 V  | 70 C        | bcs      |

The ratings that the design relies on are listed below.

| Rating | Value | Note |
|--------|-------|------|
| supply in operation | 3.0 to 3.6 V | 3.6 V is 0.3 V above the kit's 3.3 V gate rating of the sg13_hv devices; every device whose gate holds the rail uses the rated lengths (0.6 um N, 0.5 um P) |
| temperature | -20 to 70 C | |
| discharge | 1.5 kV HBM into the unpowered rail, 2 kV by the model (section 9) | the peak stays below the 5.3 V minimum drain breakdown of the sg13_hv NMOS up to 1.75 kV (model) |
| negative discharge | -1.5 kV HBM into the unpowered rail | held by the reverse units (section 5.2) |
| supply ramp, 0 to 3.6 V | 6.7 us or slower at the sign-off corners | faster ramps can fire the clamp (section 6.1). At ff with wcs passives a 6.7 us ramp fires it, and only the 20 us ramp has been shown not to |
| supply step from 3.6 V in 10 ns | 0.73 V or less at the sign-off corners | larger steps can fire the clamp (section 6.5). At ff with wcs passives a 0.73 V step fires it, and only the 15% step (0.54 V) has been shown not to |
| rail capacitance | 100 pF behind the source's 10 Ohm (overshoot bench) or 20 Ohm (turn-on bench) | the release rows are met with it. With 10 nF on the rail, or 100 pF behind 50 or 100 Ohm, the clamp fires again after every hold, and with 10 nF the overshoot release row is missed (extracted, review runs, with the cause in section 6.3) |
| powered overshoot | held for 0.64 to 1.63 us from its start, from 10 Ohm with 100 pF on the rail | a longer overshoot is clamped only for the hold (section 6.2) |
| powered discharge | 1.5 kV HBM into the rail held at its supply through 10 Ohm with 50 pF on the rail | one discharge (section 6.4); a second one within about 200 ns before the hold ends is not held below 6.5 V (section 6.6) |

The simulated devices have no breakdown. The sg13_hv NMOS drain breakdown
of 5.3 V is therefore a design target, not a simulated limit. A powered
overshoot lifts the rail to 4.77 to 4.93 V before the clamp fires. A
discharge into the powered rail peaks at up to 5.40 V on the rail at the
fast corner, 0.10 V above that figure, while the switch itself sees at most
4.56 V from drain to source, because the string drops the rest
(section 6.4).

## 3 Function

Each block is one subcircuit in circuits/ and one Magic script in layout/.
The devices of the trigger are listed below (W/L in um).

| Block | Devices | Function |
|-------|---------|----------|
| detector | rhigh 750 kOhm, cap_cmim 1.34 pF (tau 1.0 us); reset P 40/0.5 whose gate follows HB through 150 kOhm and 0.13 pF to the rail | node X lags the rail on a fast edge; X is held on the rail from 6 to 13 ns after firing until 7 to 16 ns after the release |
| buffer | inv1 N 0.5/8, P 24/0.5; NOR N 10/0.6 on each input, P 40/0.5 + 40/0.5 in series; inv3 N 8/0.6, P 120/0.5 | A is high when the rail stands more than about one PMOS threshold above X (0.65 to 0.84 V in a DC sweep at the supply, model bench); B is low while A or HL is high; the gate follows B inverted |
| hold | set inverter N 4/0.6, P 8/0.5; set P 20/0.5 and diode-connected P 20/0.5; one-shot set P 10/0.5 + 10/0.5; start clamp of two diode-connected N 2/0.6; release N 1/2; hold sense N 4/0.6, P 1/2, then N 2/0.6, P 4/0.5; rhigh 2.25 MOhm, cap_cmim 0.68 pF | H is set when the clamp fires, starts near 1.8 V and decays to ground; HB and HL report it above about 0.6 V |
| diode unit | 20 sg13_hv_pmos of 50/0.4, gate, source and well on the cathode | one quarter of a string diode |
| switch unit | sg13_hv_nmos 115/0.7 in 20 fingers | one twentieth of the switch |
| reverse unit | three kit diodevss_2kv, n+ and guard n-well on the rail, anode on the substrate | one quarter of the reverse path |

The top places two diodes of four units each over 20 switch units, with
estimated bus resistances of 0.3 Ohm (rail) and 0.2 Ohm (source), four
reverse units between the rail and a VSS bus of 0.2 Ohm (estimate), and
one bipolar device a diode unit as the estimate of its vertical PNP, which
Magic does not extract. That device takes the kit's pnpMPA card with its
area terms set to the unit's drawn areas (340 um2 of drains as emitter,
1536 um2 of n-well as collector), because ngspice applies a bipolar's area
twice to its reverse base-collector current and the kit's device at the
unit's area would leak with the square of that area. Its estimated wire loads are those of the wiring that no
cell draws: 10 fF on each trigger net between cells, and 0.3 to 0.5 pF on
the rail and string buses.

On a fast edge of an unpowered rail, X stays low and A follows the rail, so
B stays low and the gate follows the rail from below 1 V. On a powered rail
X sits at the supply. inv1's P is about 800 times its N in W/L, so A rises
as soon as the rail stands about one PMOS threshold above X, whatever the
supply, and a discharge into the powered rail fires the clamp near the
supply plus 0.8 to 1 V. A CMOS inverter in its place tripped only when X
fell below half the rail, that is when the rail reached about twice the
supply (section 6.4). When the clamp
fires, the hold's set lifts H within a nanosecond, and a second set path,
open while B is low and the reset has not yet turned on, completes the set
even when the firing pulse on A is short. Two diode-connected N devices
fix H's start near 1.8 V. 6 to 13 ns after firing the reset pulls X up to
the rail, and from then on only H keeps the switch on. H decays through
2.25 MOhm until the hold sense, whose trip sits near one threshold voltage
(0.56 to 0.70 V), lets HL fall. B then rises within 3 ns, the release N
device dumps H, and the gate falls in about 5 ns. The reset stays on until
7 to 16 ns after the release, so X follows a rail that is back at its
supply by then and the clamp does not take that jump for a new edge, and
then lets X go, so a discharge that follows the release is seen as a new
edge. The reset's times come from the powered bench with the reset's gate
saved, on the extracted cells at tt, slow and fast (2026-12-25). The reset
was on for 120 to 280 ns after the release with 750 kOhm, which left the
detector blind to a second discharge in that time (section 6.6).

The diode-connected P device leaves H a threshold below the rail. A 20 us
supply ramp that half arms the trigger below 1 V therefore lifts H by no
more than 0.06 V and the gate by no more than 0.08 V (schematic runs at
the slow corner, and at ff with wcs passives at -20 C and 70 C).

## 4 Standby current

The idle bench ramps the supply in 20 us, holds it for 5 ms and averages
the last 1 ms. A second copy of the clamp without the PNP estimates, a
source in series with the switch, and a copy of the trigger alone give the
breakdown. In that copy each cell has its own supply probe and sources
hold the buffer's stage outputs at their standby levels, so each holding
source carries exactly the off device of its stage. The table gives the
figures at each corner (extracted; tt and fast from the spec run, slow
from `signoff sim signoff/fujclamp.toml idle --corner slow` of 2026-12-25).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| supply current (nA) | 0.195 | 0.174 | 4.34 | 20 at tt, 300 at fast (stretch 100) |
| switch current (nA) | 0.021 | 0.0010 | 1.89 | |
| current to VSS (nA) | 0.148 | 0.150 | 2.43 | |
| supply current without the PNP estimates (nA) | 0.119 | 0.089 | 3.29 | |
| n1, n2 below the rail (mV) | 12, 20 | 129, 251 | 5, 9 | |

At tt and slow the supply current still falls slowly over the averaged
millisecond as the string's nodes charge, so those two figures are upper
bounds. The fast corner is settled.

The supply current at the fast corner breaks down as follows (extracted).
The first column gives the clamp as it stood before the reverse units and
the leakage changes, with 160 PNP estimates of the kit's device at 17 um2
each (a sign-off run of 2026-12-24). The second gives it before the
absolute trip (spec run before the trip), the third now (spec run).

| Part | First (nA) | Before the trip (nA) | Now (nA) | How it is found |
|------|------------|----------------------|----------|-----------------|
| switch | 2.51 | 1.89 | 1.89 | the bench's own source in series with the switch |
| n-well junctions of the eight diode units | 17.5 | 1.03 | 1.03 | the PNP estimates' collector current |
| gmin across the PNP estimates | 0.57 | 0.029 | 0.029 | ngspice's gmin at each estimate's implicit substrate node |
| buffer output stage, off PMOS | 1.24 | 0.75 | 0.75 | the trigger copy's holding source on the gate |
| buffer first stage and NOR, off devices | 0.076 | 0.075 | 0.173 | the trigger copy's holding sources on A and B |
| hold | 0.16 | 0.16 | 0.16 | the trigger copy's probe on the hold |
| detector | 0.00001 | 0.00001 | -0.053 | the trigger copy's probe on the detector |
| reverse units | | 0.24 | 0.24 | one extracted unit at 3.6 V reverse (58.8 pA), four units |
| the rest, mostly the switch's drain junction | 0.11 | 0.08 | 0.13 | supply current less the parts above |
| supply current | 22.2 | 4.25 | 4.34 | |

The absolute trip added 0.10 nA, all of it inv1's off P, which grew from
8 to 24 um, within the change's standby budget of 0.5 nA. The detector's
probe reads -0.053 nA since its reset resistor went to 150 kOhm. That
resistor joins the detector to HB, which the hold copy drives, so the
split between the trigger copy's probes is most likely no longer exact.
The supply current is measured directly and is not affected.

Three changes brought the current down. The PNP estimate is now one
device a unit whose leakage grows with the drawn area (section 3), where
the kit's device at 17 um2 leaked 17 times its area's share in ngspice
(doc/failures.md, entry 36). The buffer's output PMOS is 120 um instead of
200 um, and the switch units are 115 um at L 0.7 um instead of 100 um at
L 0.6 um, which leaks a quarter less for the same on-current (entry 38).
The reverse units add 0.24 nA.

The n-well part rests on the PNP estimate, which takes the kit's pnpMPA
card. The kit's two n-well diode models on the same drawn wells of the
eight units give 0.68 nA (dsub_2kv_mod) and 0.033 nA (ddnwpsub) at 3.58 V
reverse, 70 C and bcs (`make pnp-scaling`). The estimate is therefore the
top of the range that the kit's models give, and the clamp's supply
current lies between 3.3 and 4.34 nA at the fast corner.

The kit's own 3.3 V rail clamp draws 5.24 nA on the same bench at the fast
corner (section 10).

The leakage sweep runs the idle bench at the fast corner's process, supply
and passives from -20 to 70 C (extracted). Its table is
doc/leakage_temperature.csv.

| Temperature (C) | Supply (nA) | Switch (nA) | To VSS (nA) | Without PNP estimates (nA) |
|-----------------|-------------|-------------|-------------|----------------------------|
| -20 | 0.298 | 0.0019 | 0.268 | 0.211 |
| 0 | 0.333 | 0.0086 | 0.295 | 0.250 |
| 27 | 0.491 | 0.086 | 0.375 | 0.429 |
| 50 | 1.24 | 0.488 | 0.720 | 1.09 |
| 70 | 4.34 | 1.89 | 2.43 | 3.29 |

Below 50 C the current stays under 1.3 nA. From 50 to 70 C it rises
3.5 times as the switch and the n-well junctions take over.

![Leakage against temperature](leakage_temperature.png)

The plot is drawn by scripts/plot_leakage.py from the leakage sweep's table
(extracted).

## 5 Discharge

### 5.1 Positive discharge

The hbm bench drives an uncharged 100 pF and 1.5 kOhm from a 0 to 1.5 kV
ramp of 10 ns into the unpowered rail, with no decoupling. The peak is the
worse of the clamp with and without its vertical PNP estimates, and is the
case that both peak_rail and the model bench judge. The table gives the
figures at each corner (extracted, spec run).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| peak rail (V) | 4.64 | 4.56 | 4.69 | 6.5 |
| peak rail with PNP estimates (V) | 3.58 | 3.67 | 3.51 | |
| first peak (V) | 3.91 | 4.04 | 3.80 | |
| first peak time (ns) | 0.57 | 0.59 | 0.57 | |
| gate above 90% of the rail (ns) | 2.38 | 2.23 | 2.61 | 20 |
| gate over rail at 300 ns | 0.979 | 0.983 | 0.974 | 0.5 or more |
| peak discharge current (A) | 0.965 | 0.965 | 0.965 | |
| peak rail with 100 pF on the rail (V) | 3.33 | 3.52 | 3.16 | |

Under 8 mismatch samples at tt the gate over rail at 300 ns lies between
0.97888 and 0.97889 (extracted, spec run). One hbm run at tt takes about
65 s with the six cells extracted.

The first peak is the highest value before the rail falls by 0.2 V, once it
has passed 1 V. It comes while the buffer charges the switch gates from the
rising rail, and it stays below the plateau at every corner, so the peak
rail is set by the string and the switch at 1 A. The narrower output PMOS
of the buffer lifts the first peak by about 0.2 V and doubles the time to
90% of the rail against the 200 um device, which is the price of its lower
leakage. The bench holds the time step at 20 ps with trtol 1.

![Discharge waveforms](hbm.png)

The plot is drawn by scripts/plot_hbm.py (`make plots`) from the spec
run's waveforms, for the clamp without its PNP estimates (extracted).

### 5.2 Negative discharge

The hbm_negative bench drives the same network from a 0 to -1.5 kV ramp,
so VDD is driven negative against VSS. The string blocks and the switch's
body diode leads only to n2, so the discharge crosses the four reverse
units, the rail bus and the VSS bus. The table gives the figures at each
corner (extracted, spec run).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| most negative rail (V) | -1.224 | -1.213 | -1.232 | -2.5 or above |
| most negative voltage across the trigger (V) | -0.934 | -0.971 | -0.898 | |
| rail at 300 ns (V) | -0.756 | -0.822 | -0.694 | |
| peak discharge current (A) | 0.967 | 0.967 | 0.967 | |

The rail reaches its most negative value at the end of the 10 ns ramp and
then decays smoothly with the discharge. The kit's model of
diodevss_2kv puts most of the current in the guard n-well's junction to
the substrate, which sits on the rail here. With the guard left
unconnected the junctions alone held the rail at -1.92 to -2.00 V
(schematic runs outside CI). Without the reverse units the rail reached
-40 to -42 V with the PNP estimates and -80 to -81 V without them
(doc/failures.md, entry 30).

## 6 Powered rail

### 6.1 Supply ramps

The ramp benches raise the supply from 0 to 3.6 V through 1 Ohm with
100 pF on the rail. The table gives the largest switch current during the
ramp at each corner (extracted, spec run).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| switch peak, 20 us ramp (uA) | 0.42 | 0.75 | 0.31 | 10 |
| switch peak, 1 ms ramp (uA) | 0.0086 | 0.015 | 0.012 | 10 |

The ramp-time sweep shortens the 20 us ramp, by a geometric bisection with
a fixed count of ten ramps a corner between 0.1 and 20 us, to find the
fastest ramp that leaves the switch current at 10 uA or less (extracted,
`make ramp-time`). Every ramp tried is in doc/ramp_time.md. The table gives
the fastest passing ramp before the absolute trip (the same sweep of
2026-12-24), with the first absolute trip, whose weak N was driven from X
(2026-12-25), and now.

| Corner | Before (us) | First absolute trip (us) | Now (us) | Switch peak now (uA) | Slowest failing ramp now (us) |
|--------|-------------|--------------------------|----------|----------------------|-------------------------------|
| tt   | 7.56 | 12.43 | 5.43 | 0.74 | 5.32 |
| slow | 8.92 | 13.50 | 6.68 | 1.28 | 6.54 |
| fast | 6.68 | 14.07 | 6.15 | 6.78 | 6.02 |

The minimum supply ramp time at the sign-off corners is therefore 6.7 us,
set by the slow corner, whose detector time constant is longest. A passing
ramp now draws at most 1.4 uA at tt and slow, and a ramp 2% faster fires
the clamp. The first absolute trip drew its current below 1 V of rail,
where its weak N, driven from the lagging X, lost to the wide P. With the
N's gate on the rail the first stage holds A low there (doc/failures.md,
entry 50).

The sweep runs at tt, slow and fast only, where process and passives move
together. At ff with wcs passives the detector's time constant is near the
slow corner's (1.27 and 1.56 us at 70 and -20 C, section 7) while the fast
devices trip the first stage at a smaller lag, and there a 6.7 us ramp
fires the clamp (extracted, review runs). Of the ramps run at that
crossing only the 20 us one is shown not to fire (section 7).

### 6.2 Overshoot, release and stability

The overshoot bench lifts a settled 3.3 V rail to 8 V for 400 ns from
10 Ohm with 10 ns edges and 100 pF on the rail. The clamp fires once near
4.8 to 4.9 V and holds the rail at 2.5 to 2.7 V for the rest of the pulse. After
the pulse the 3.3 V source still sees the clamp on, so the rail sits near
1.9 V until the hold runs out. Then the clamp lets go, the rail returns to
3.3 V, and the detector node follows it. The table gives the figures at
each corner (extracted, `signoff sim signoff/fujclamp.toml overshoot` at
each corner on 2026-12-25, after the bench's step was held to 1 ns).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| switch current 2 to 4 us after the pulse (uA) | 0.0058 | 0.015 | 0.0060 | 1 |
| falling gate crossings during the pulse | 0 | 0 | 0 | 1 |
| firings from the pulse start to the run's end | 1 | 1 | 1 | 1 |
| largest switch current during the pulse (mA) | 492 | 546 | 443 | 100 or more |
| switch current at the pulse end (mA) | 310 | 374 | 268 | |
| rail before the clamp fires (V) | 4.85 | 4.93 | 4.77 | |
| rail held during the pulse (V) | 2.63 | 2.73 | 2.53 | |
| gate on after the pulse end (us) | 0.99 | 1.67 | 0.49 | |
| lowest detector node over rail after release | 0.90 | 0.90 | 0.90 | |
| largest switch Vds (V) | 4.00 | 3.90 | 4.03 | |
| largest buffer device voltage (V) | 4.70 | 4.79 | 4.61 | |

During the pulse the rail does not move once the clamp has fired. The
waveforms of each corner show one firing at 4.77 to 4.93 V, 4.3 to 4.7 ns
after the leading edge starts, and the rail pulled to its held level within about
1 ns. From 20 ns after the leading edge to the pulse end the lowest and
highest rail agree to 1 mV at each corner, the gate stays at 2.3 to 2.6 V,
and the gate never falls through half the rail.

The same bench drives a second copy of the clamp, without its PNP
estimates, with a 2 us overshoot. The hold then lasts 1.05 us at tt,
1.63 us at slow and 0.64 us at fast from the pulse start. The clamp lets go
once, fires no more to the run's end, and the rail rises to 8.0 V for the
rest of the pulse, because the detector reset keeps the detector node on
the rail through the release. An
overshoot longer than the hold is therefore clamped only for the hold.
Note that loads on the rail see it held near 2 V, below the supply range,
for up to 1.7 us after an overshoot, because the hold does not know when
the overshoot ends.

Slower leading edges and levels just above the trip were run in schematic
runs before the absolute trip. Edges of 10 to 200 ns at tt, slow and fast,
and levels of 6.1 to 6.6 V at tt and fast, each fired once and held the
whole 400 ns pulse. An edge of 300 ns at the fast corner, where tau is
shortest, left the detector node within the trip and did not fire the
clamp (30 mA at most, with the rail at 7.95 V). These runs were not
repeated on the present trigger.

![Overshoot waveforms](overshoot.png)

The plot is drawn by scripts/plot_overshoot.py from the waveforms of that
`signoff sim` run (extracted).

### 6.3 Power-gate turn-on

The turnon bench steps the supply to the corner's voltage in 100 ns through
20 Ohm with 100 pF on the rail, as a weak power-gate switch does. The step
fires the clamp, which holds the rail below 1.9 V, lets go and stays off.
The table gives the figures at each corner (extracted, spec run). Charge
and energy are taken from the supply over the 19 us from the start of the
step. The clamp's own part is the current into the clamp less its settled
current (its average from 9 to 19 us after the step), so it leaves out the
charge of the 100 pF, about 0.3 nC.

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| firings | 1 | 1 | 1 | 1 |
| release after the step (us) | 1.26 | 1.50 | 0.93 | |
| switch current 9 to 19 us after the step (uA) | 7.7e-4 | 6.6e-4 | 0.0026 | 1 |
| charge drawn from the supply (nC) | 92.0 | 87.4 | 80.9 | |
| energy drawn from the supply (nJ) | 302 | 261 | 288 | |
| the clamp's own charge (nC) | 91.7 | 87.1 | 80.5 | |
| the clamp's own energy (nJ) | 301 | 260 | 287 | |

Almost all of the charge is the clamp's: while the hold runs, the switch
takes the supply's current through 20 Ohm with the rail near 1.7 V. At
100 such turn-ons a second the clamp's own part averages 9.17 uA (tt),
8.71 uA (slow) and 8.05 uA (fast), 1,850 times the standby leakage at the
fast corner and about 47,000 times at tt. At
the sign-off corners a power gate that ramps the rail no faster than the
minimum ramp time (section 6.1) does not fire the clamp and costs only the
charge of the rail's own capacitance. At ff with wcs passives a ramp of
the minimum time fires it. The kit's rail clamp, which has no hold, draws
29 to 48 nC a turn-on on the same bench (section 10).

On a rail that recovers within 7 to 16 ns of the release, as the bench's
100 pF behind 20 Ohm does, any supply edge faster than the minimum ramp
time fires the clamp in the same way and draws the supply's current for
about a microsecond. With 100 pF behind 50 or 100 Ohm a turn-on in 100 ns
fires the clamp again after every hold at the sign-off corners, and so
does a turn-on through 5 to 100 Ohm with 10 nF on the rail. In both the
rail does not reach the supply (extracted, review runs). The reset lets
the detector node go while such a rail is still recovering through the
supply's resistance, and the rail's further rise trips the first stage as
a new edge.

A discharge into the powered rail is treated in section 6.4, and a
second discharge near the release in section 6.6.

### 6.4 Discharge into the powered rail

A power-gated rail spends its life powered, so the clamp must also hold a
discharge that meets the rail in use. The powered bench drives the hbm
bench's 1.5 kV network into the rail held at the corner supply through
10 Ohm with 50 pF on it, 1 us after the operating point, and runs 5 us
past the pulse. The rail then climbs about k R (t - RC (1 - exp(-t/RC)))
above the supply (k = 0.1 A/ns, R = 10 Ohm, RC = 0.5 ns), so the switch
must carry the rising current within 3.4 ns of the pulse start to hold
6.5 V from 3.6 V. The table gives the figures at each corner before and
after the absolute trip (extracted; before from `signoff sim` of the
powered bench on the cells before the change, doc/failures.md entry 49,
after from the spec run).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| peak rail before (V) | 6.81 | 6.52 | 7.09 | |
| peak rail now (V) | 5.16 | 4.92 | 5.40 | 6.5 |
| first 0.1 A in the switch before (ns) | 4.34 | 4.34 | 4.40 | |
| first 0.1 A in the switch now (ns) | 2.58 | 2.65 | 2.53 | |
| firings and releases now | 1, 1 | 1, 1 | 1, 1 | one each |
| hold set | yes | yes | yes | |
| release after the pulse start (us) | 1.42 | 2.15 | 0.89 | |
| largest switch Vds (V) | 4.19 | 3.79 | 4.56 | |

The rows powered_peak and powered_single hold the peak and the single
firing and release, with the hold set (HB below half the rail). The
powered peak stays 0.4 to 0.7 V above the unpowered one (section 5.1),
because the chain still has to lift the gate from 0 V once the first
stage trips, where an unpowered rail carries the gate with it from the
start. At the crossed corners the peak is 4.77 to 5.40 V (section 7).

![Discharge into the powered rail](powered.png)

The plot is drawn by scripts/plot_powered.py (`make plots`) from the spec
run's waveforms (extracted). The rail's peak is a spike of about 2 ns
before the switch takes the current, after which the rail follows the
discharge near 3 V and is then held near 2 V by the supply's 10 Ohm until
the hold ends.

### 6.5 Supply steps

The LED-driver rail carries a switching load, and the hold would stretch
every false firing into about a microsecond of short circuit. The step
bench lifts the supply by 15% from the top of the range, from 3.6 to
4.14 V in 10 ns, through 1 Ohm with 100 pF on the rail, and the row
step_quiet holds the switch current during the step and 2 us after it to
10 uA. The current read there is the step's displacement current through
the switch's capacitance, 3.50 to 3.63 uA at 0.3 ns into the edge (spec
run), and the gate stays below half the rail. The smallest step that fires the clamp
is listed below (extracted, `make step-fire`, doc/step_fire.md, and the
same sweep on the cells before the absolute trip, 2026-12-25, whose table
is not kept).

| Figure | tt | slow | fast |
|--------|----|------|------|
| smallest firing step from 3.6 V (V) | 0.847 | 0.950 | 0.744 |
| largest step that does not fire (V) | 0.841 | 0.944 | 0.738 |
| smallest firing step before the absolute trip (V) | 1.275 | 1.252 | 1.109 |

The sweep runs at the sign-off corners only. At ff with wcs passives a
0.73 V step fires the clamp (extracted, review runs), and of the steps run
there only the 15% step is shown not to (section 7). A trip set lower would
bring the powered peak down further, at the cost of this margin. Of the
sign-off corners the fast one, whose thresholds are lowest, sets it.

### 6.6 A second discharge

A second discharge can meet the clamp as it releases from the first. The
second bench runs the powered bench's discharge, finds its release in a
first pass, and then puts a second 1.5 kV discharge 200 ns before, at
and 50 ns after that release, in three copies of the clamp side by side.
The row second_peak holds the worst of the three to 6.5 V. It is not met,
and it stands in signoff/pending with its best figure after three
recorded attempts (doc/out_of_reach). The table gives the peak rail of
each copy (extracted, spec run).

| Second discharge | tt (V) | slow (V) | fast (V) | Limit |
|------------------|--------|----------|----------|-------|
| 200 ns before the release | 6.98 | 6.82 | 6.84 | 6.5 |
| at the release | 4.47 | 4.49 | 4.40 | 6.5 |
| 50 ns after the release | 5.14 | 4.90 | 5.41 | 6.5 |
| worst, with the 750 kOhm reset (V) | 10.66 | 10.35 | 10.63 | 6.5 |

With the reset on for 120 to 280 ns after the release, a discharge 50 ns
after it met a detector held on the rail and the clamp never fired. The
150 kOhm reset lets X go 7 to 16 ns after the release, and that discharge
is now taken as a new edge. A discharge 200 ns before the release still
meets a hold that is within a few per cent of its trip. The discharge
lifts the rail, the hold sense's weak P lifts its trip past H, and the
switch lets go 10 to 30 ns into the discharge with about 0.5 A flowing.
The clamp fires again 2 to 3 ns later, with the rail near 7 V. A sense
that lags the rail held the discharge to 5.7 V but then fired the clamp
two or three times on the release into a 2 us overshoot, and a hold that
sets itself again came too late at the slow corner (doc/failures.md,
entry 52). The datasheet therefore states that a second discharge within
about 200 ns before the end of a hold can reach 7.0 V, and 7.2 V at the
crossed corners (section 7).

## 7 Crossed corners

The crossings run took every bench of the clamp to five crossed corners,
each with the passives, temperature and supply shown (extracted), as
`make crossings` does, with `signoff sim
crossings/fujclamp_crossings.toml BENCH` over the five corners on
2026-12-25, after the absolute trip and the shorter detector reset, and
the overshoot bench again after its step was held to 1 ns. Every row is
met there except second_peak, which is open (section 6.6). The hbm, ramp,
overshoot and step benches do not use the corner supply, so the last
corner repeats the fast corner there.

| Figure | ss, bcs, -20 C, 3.0 V | ss, bcs, 70 C, 3.0 V | ff, wcs, 70 C, 3.6 V | ff, wcs, -20 C, 3.6 V | ff, bcs, 70 C, 3.0 V | Limit |
|--------|------|------|------|------|------|-------|
| supply current (nA) | 0.17 | 1.51 | 4.11 | 0.30 | 3.72 | 300 at fast |
| peak rail, 1.5 kV HBM (V) | 4.55 | 5.16 | 4.69 | 4.18 | 4.69 | 6.5 |
| first peak (V) | 4.05 | 4.44 | 3.80 | 3.46 | 3.80 | |
| gate above 90% of the rail (ns) | 2.23 | 3.11 | 2.61 | 2.13 | 2.61 | 20 |
| gate over rail at 300 ns | 0.983 | 0.975 | 0.975 | 0.983 | 0.974 | 0.5 or more |
| most negative rail, -1.5 kV HBM (V) | -1.21 | -1.23 | -1.23 | -1.21 | -1.23 | -2.5 or above |
| switch peak, 20 us ramp (uA) | 0.74 | 0.33 | 0.45 | 0.57 | 0.31 | 10 |
| switch peak, 1 ms ramp (uA) | 0.015 | 0.0045 | 0.010 | 0.016 | 0.012 | 10 |
| switch current 2 to 4 us after the overshoot (uA) | 0.0039 | 0.0050 | 0.0097 | 0.0095 | 0.0060 | 1 |
| falling gate crossings during the overshoot | 0 | 0 | 0 | 0 | 0 | 1 |
| largest switch current during the overshoot (mA) | 514 | 377 | 478 | 639 | 443 | 100 or more |
| rail before the clamp fires on the overshoot (V) | 4.94 | 4.94 | 4.77 | 4.78 | 4.77 | |
| hold of a 2 us overshoot (us) | 0.88 | 0.72 | 1.10 | 1.46 | 0.64 | |
| firings on the overshoot, 400 ns and 2 us | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1 |
| firings after the turn-on step | 1 | 1 | 1 | 1 | 1 | 1 |
| switch current 9 to 19 us after the step (uA) | 6.1e-4 | 9.7e-4 | 0.0027 | 6.8e-4 | 0.0023 | 1 |
| powered peak (V) | 4.92 | 4.97 | 5.40 | 5.36 | 4.77 | 6.5 |
| first 0.1 A in the switch, powered (ns) | 2.65 | 2.72 | 2.53 | 2.47 | 2.50 | |
| firings and releases, powered | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | one each |
| switch current on a 15% supply step (uA) | 3.54 | 3.70 | 3.59 | 3.40 | 3.63 | 10 |
| second discharge, worst of three (V) | 7.10 | 6.56 | 6.72 | 7.21 | 6.58 | 6.5, open |
| model's error at 1.5 kV (%) | 3.77 | 0.41 | 0.50 | 3.19 | 0.19 | 10 |

The unit benches at the same corners are listed below (extracted). The
detector, buffer and hold rows come from the same day's runs on the
changed cells. The diode, switch and reverse units did not change, and
their rows come from the crossings run of 2026-12-24.

| Unit row | ss, bcs, -20 C, 3.0 V | ss, bcs, 70 C, 3.0 V | ff, wcs, 70 C, 3.6 V | ff, wcs, -20 C, 3.6 V | ff, bcs, 70 C, 3.0 V | Limit |
|----------|------|------|------|------|------|-------|
| detector time constant (us) | 0.769 | 0.625 | 1.267 | 1.558 | 0.625 | 0.5 to 2.0 |
| buffer rise into 7.5 pF (ns) | 2.05 | 2.41 | 1.48 | 1.22 | 1.79 | 5 |
| hold after one firing (us) | 0.915 | 0.763 | 0.941 | 1.243 | 0.665 | 0.4 to 2.0 |
| diode unit at 1/4 A (V) | 1.536 | 1.479 | 1.433 | 1.473 | 1.433 | 1.8 |
| switch unit at 1/20 A (V) | 1.006 | 1.487 | 1.069 | 0.753 | 1.069 | 1.5 |
| reverse unit at 1/4 A (V) | 0.811 | 0.677 | 0.677 | 0.811 | 0.677 | 1.6 |

The hardest case for the unpowered discharge is ss with bcs passives at
70 C. There the peak rail is 5.16 V, 0.14 V under the 5.3 V design target, and the switch unit drops
1.487 V at 1/20 A, 13 mV within its share of the budget. The switch unit
at L 0.7 um and 115 um meets that row, which the 100 um unit at L 0.6 um
missed by 12 mV. The time to 90% of the rail is longest there (3.11 ns),
where the gate follows the rising rail at about 0.91 of it, close to the
90% threshold. The powered discharge is hardest at ff with wcs passives
at 70 C (5.40 V), and the second discharge at ff with wcs passives at
-20 C (7.21 V).

## 8 Layout and area

Each cell is drawn by its own Magic script in layout/, from the kit's
device generators, and built by `make gds` into build/gds. Each is signed
off alone by signoff/CELL.toml: zero DRC errors in the kit's KLayout deck,
an LVS match, and one row on that cell alone, simulated on its folded
extraction. The reverse unit holds the kit's ESD diodes, which Magic does
not extract, so the build takes its devices from the kit's KLayout deck and
its wiring capacitance from Magic (scripts/extract_esd.sh). The table gives
the unit rows (extracted, unit runs).

| Cell | Unit row | tt | slow | fast | Limit |
|------|----------|----|------|------|-------|
| detector | time constant of X after a supply step (us) | 1.021 | 1.558 | 0.625 | 0.5 to 2.0 |
| buffer | IN falling to OUT at 90% of the supply, 7.5 pF load (ns) | 1.72 | 2.05 | 1.48 | 5 |
| hold | hold after one firing of 20 ns (us) | 1.004 | 1.643 | 0.580 | 0.4 to 2.0 |
| diode unit | forward voltage at 1/4 A (V) | 1.485 | 1.536 | 1.433 | 1.8 |
| switch unit | drain voltage at 1/20 A with a 5 V gate (V) | 1.051 | 1.006 | 1.069 | 1.5 |
| reverse unit | forward voltage at 1/4 A, rail below VSS (V) | 0.742 | 0.811 | 0.677 | 1.6 |

The drawn areas are the cells' bounding boxes, as signoff reports them.

| Cell | Size (um) | Area (um2) | Count | Total (um2) |
|------|-----------|------------|-------|-------------|
| detector | 50.5 x 53.5 | 2,708 | 1 | 2,708 |
| buffer | 59.2 x 20.9 | 1,239 | 1 | 1,239 |
| hold | 66.7 x 52.3 | 3,493 | 1 | 3,493 |
| diode unit | 33.2 x 75.3 | 2,496 | 8 | 19,965 |
| switch unit | 28.4 x 15.4 | 437 | 20 | 8,741 |
| reverse unit | 43.3 x 59.2 | 2,563 | 4 | 10,251 |
| drawn cells | | | | 46,397 |

The top is not drawn. The switch units abut in a row of 567 um with their
drain, gate and source buses running through, and the diode units abut in
the same way with their anode and cathode buses. The reverse units stand
in a row of 173 um. The buses that join the string, the array, the
reverse units, the trigger and the pads (the rail, n1, n2, the source bus
to VSSC and the reverse units' VSS bus) are estimated as a channel of
20 um beside each row, about 20,000 um2. The clamp is therefore about
66,000 um2 (0.066 mm2), of which the bus channel is an estimate. The eight
diode units, at 1000 um of PMOS each with an n-well tie beside every
drain, take 30% of it, and the reverse units 15%.

The project's own rule script (scripts/layout_rules.py, run by `make
rules` in CI) measures LU.b with every point of an N+ area outside a well
and only contacted ties, and the wide-metal spacing, on each built GDS.

| Cell | LU.b, farthest N+ from a tie (um) | Closest space beside wide metal (um) |
|------|-----------------------------------|--------------------------------------|
| detector | no N+ outside a well | 0.50 (Metal2, limit 0.24) |
| buffer | 6.57 | 0.30 (Metal1, limit 0.22) |
| hold | 5.43 | 0.68 (Metal1, limit 0.22) |
| diode unit | no N+ outside a well | 0.23 (Metal1, limit 0.22), 0.25 (Metal2, limit 0.24) |
| switch unit | 6.85 | 0.90 (Metal1, limit 0.22) |
| reverse unit | 1.59 | 0.24 (Metal2, limit 0.24) |

![Drawn cells](layout.png)

The plot is drawn by scripts/plot_layout.py (`make plots`) from the GDS
that `make gds` builds. The reverse unit reads the kit's own diodevss_2kv
cell from the kit's GDS, because the kit's Magic script for it stops on
its last line and its painted cell lacks the ESD recognition layer
(doc/failures.md, entry 31).

## 9 Model

model/fujclamp.va is a Verilog-A model of the clamp, compiled by OpenVAF.
It is continuous-time and holds the following parts.

| Part | Equations | Parameters, and the block simulation that fits them |
|------|-----------|-----------------------------------------------------|
| buses | R_rail and R_gnd in series, C_rail on the rail | R and the wire loads from the top; C_rail adds the detector's and buffer's rail capacitance at zero bias (AC) |
| each string diode | I = Is (exp(Vj / n Vt) - 1), then the series part Rs; C_d across and C_well to ground | n, Is and Rs from the diode unit's I-V, a DC sweep from nanoamps to a quarter amp, fitted from 10 to 250 mA; C from AC at zero bias; scaled to the units a diode |
| switch | channel current kp (Vov - Vde/2) Vde / ((1 + theta Vov)(1 + Vde/Vc)) (1 + lambda Vds), with Vov a smooth overdrive above vth and Vde the drain voltage limited at saturation; half of Rs_sw on each side | kp, vth, theta, Vc, lambda and Rs_sw from the switch unit's current at Vgs 1 to 6 V and Vds 0 to 4 V, a Levenberg-Marquardt fit of 200 steps; C_drain and C_gate from AC; scaled to the units |
| detector | X follows the rail with time constant tau | tau from the detector's node after a rail step |
| gate | charged from the rail through a conductance C_gate / t_buf while the rail stands more than lag_trip above X, discharged otherwise | lag_trip, the supply less the input at which the buffer's output falls through half the supply in a DC sweep of its input; t_buf from the buffer's lag into the 20 switch gates after an unpowered rail step |

The model bench (the bench `model` of signoff/fujclamp.toml) does all of
this at every corner in every run, with nothing kept between runs. It
simulates the four blocks through signoff's header and netlist of that
corner, which hold the extracted cells, fits the parameters, compiles the
model, and runs it in the hbm bench's own deck at 0.25 to 2 kV. It then
runs the same deck on the transistors (extracted cells) at 1.5 and 2 kV,
and prints the model's error at 1.5 kV, the case that peak_rail judges.
The bench fails when a block simulation or a fit fails (a fit fails on too
few points, an unphysical parameter, a diode error above 60 mV or a
switch error above 10% rms). The hold and the vertical PNPs are not in the
model. The judged case is the clamp without its PNP estimates, and the
peak comes within 10 ns, long before the hold acts.

The table gives the agreement at each corner (model and extracted, spec
run).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| model's error at 1.5 kV (%) | 1.40 | 3.74 | 0.46 | 10 |
| peak rail at 1.5 kV, model (V) | 4.70 | 4.73 | 4.67 | 6.5 (model_peak) |
| peak rail at 1.5 kV, extracted (V) | 4.64 | 4.55 | 4.69 | 6.5 (peak_rail) |
| peak rail at 2 kV, model (V) | 5.66 | 5.71 | 5.61 | |
| peak rail at 2 kV, extracted (V) | 5.65 | 5.59 | 5.69 | |
| switch conductance at a 5 V gate, fitted (S) | 1.20 | 1.26 | 1.17 | |

The fitted parameters are listed below (model, spec run).

| Parameter | tt | slow | fast |
|-----------|----|------|------|
| diode n | 2.84 | 2.75 | 2.51 |
| diode series part, four units (Ohm) | 0.529 | 0.560 | 0.539 |
| worst diode error, 10 to 250 mA (mV) | 22.9 | 26.4 | 21.0 |
| switch fit error (% rms) | 3.72 | 5.02 | 2.85 |
| detector tau (us) | 1.03 | 1.57 | 0.63 |
| trip lag (V) | 0.74 | 0.84 | 0.65 |
| buffer lag into the switch gates (ns) | 0.88 | 0.94 | 0.83 |

The model's peak rail over the discharge level is listed below (model,
spec run). It stays below the 6.5 V limit up to 2 kV at every corner,
and below the 5.3 V design target up to 1.75 kV.

| Level (kV) | 0.25 | 0.5 | 0.75 | 1.0 | 1.25 | 1.5 | 1.75 | 2.0 |
|------------|------|-----|------|-----|------|-----|------|-----|
| tt (V) | 2.20 | 2.78 | 3.25 | 3.75 | 4.23 | 4.70 | 5.18 | 5.66 |
| slow (V) | 2.45 | 3.09 | 3.55 | 3.93 | 4.27 | 4.73 | 5.21 | 5.70 |
| fast (V) | 2.08 | 2.68 | 3.20 | 3.70 | 4.19 | 4.67 | 5.14 | 5.61 |

![Peak rail against discharge level](peak_level.png)

![Clamp voltage against current](clamp_iv.png)

Both plots are drawn by scripts/plot_model.py (`make plots`) from the
spec run's model bench: the peak rail of the model at each level with
the extracted points at 1.5 and 2 kV, and the rail against the switch
current over the decay of the 2 kV discharge while the gate is on, from
the model and the extracted cells. The model's first peak comes about
0.08 ns later than the transistors' and is 0.1 to 0.5 V lower, because
its buffer is a single lag; it stays below the plateau at every corner.

The model holds only over the range it is fitted on. The planted
switch-width fault (a switch of about a tenth of its width, 12 um units
for 115 um) runs in the sign-off run as two faults, one on peak_rail and
one on model_peak. The table gives its figures (model and extracted,
`signoff sim` of the hbm and model benches on a patched copy, 2026-12-24).

| Figure with the fault | tt | slow | fast |
|-----------------------|----|------|------|
| switch conductance at a 5 V gate, fitted (S) | 0.114 | 0.118 | 0.113 |
| peak rail at 1.5 kV, model (V) | 28.4 | 33.4 | 24.3 |
| peak rail at 1.5 kV, extracted (V) | 11.1 | 11.1 | 11.1 |

The fitted conductance falls tenfold, as the switch does. The model's peak
rises further than the transistors', because the faulty switch runs far
beyond the 4 V of drain voltage that the fit covers, and because the
transistors' rail stops near 11 V, where the reverse units' junctions
break down in the kit's model. The model has no reverse units. Both are
far above the 6.5 V limit, so peak_rail and model_peak each catch the
fault.

## 10 Comparison with the kit's clamp

The kit's own 3.3 V rail clamp (the clamp of sg13g2_IOPadIOVdd: an rppd RC,
an inverter and 757 um of sg13_hv_nmos at L 0.6 um, with no diode string
and no hold) ran beside fujclamp on the idle, hbm, overshoot and turnon
benches (`make kit-clamp`, 2026-12-25, doc/kit_clamp.md; fujclamp
extracted, the kit's clamp from its schematic netlist). The main figures
are listed below.

| Figure | fujclamp, tt / slow / fast | kit clamp, tt / slow / fast |
|--------|----------------------------|-----------------------------|
| peak rail, 1.5 kV HBM (V) | 4.64 / 4.55 / 4.69 | 6.84 / 6.86 / 6.71 |
| supply current (nA) | 0.195 / 0.174 / 4.34 | 0.090 / 0.0012 / 5.24 |
| rail peak on the 8 V overshoot (V) | 4.85 / 4.93 / 4.77 | 7.44 / 7.48 / 7.40 |
| charge of one turn-on (nC) | 92.0 / 87.4 / 80.9 | 38.7 / 29.3 / 48.3 |

fujclamp holds the discharge 2.0 to 2.3 V lower and leaks 17% less at the
fast corner. The kit's clamp, with no hold, lets a turn-on go after about
0.5 us and so draws less than half the charge.

## 11 The 1.2 V version

fujclamp_lv is the clamp for the chip's power-gated 1.2 V rails (1.08 to
1.32 V, -20 to 70 C). It keeps the 3.3 V clamp's structure, and every MOS
device is sg13_lv. The string is one diode of four units (20 sg13_lv_pmos
drains of 50 um at L 0.13 um a unit), because a second diode would add
about 1 V at 1 A to a window of 2.5 V. The switch is 18 units of 100 um of
sg13_lv_nmos at L 0.13 um. Its gate is driven to the rail behind the bus,
while its source sits up on the source bus, so its gate-source voltage
during a discharge is the diode's drop plus its own drain voltage, 1.41 to
1.50 V at 0.97 A (section 11.6). The reverse units are the 3.3 V clamp's.
The detector and hold use the 3.3 V clamp's rhigh resistors, the detector
on 0.80 pF (tau 0.6 us, section 11.5) and the hold on 0.41 pF (section
11.3). No cell is drawn yet, so every figure in this section is from the
schematic. The runs are listed below.

| Run | Command | Netlist |
|-----|---------|---------|
| LV sign-off | `signoff run signoff/fujclamp_lv.toml`, 2026-12-24, before the absolute trip | schematic cells |
| LV spec run | `signoff run signoff/fujclamp_lv.toml --only spec`, 2026-12-25, on the clamp with the absolute trip | schematic cells |
| LV bench runs | `signoff sim signoff/fujclamp_lv.toml BENCH --corner tt,slow,fast`, 2026-12-24 | schematic cells |
| LV crossings | `make crossings-lv`, 2026-12-25, and the second bench at the five crossed corners through the same configuration | schematic cells |
| LV sweeps | `make ramp-time` and `make step-fire`, 2026-12-25 (doc/ramp_time_lv.md, doc/step_fire_lv.md), and the ramp-time sweep of 2026-12-24 before the change | schematic cells |
| LV switch size | `make lv-switch-size`, 2026-12-24 (doc/lv_switch_size.md) | schematic cells |
| LV comparison | `make lv-compare`, 2026-12-24 (doc/lv_compare.md) | schematic cells; the kit's clamp from its schematic netlist |
| LV leakage check | `make lv-leakage-check`, 2026-12-24 (doc/lv_leakage_check.md) | the kit's sg13g2_inv_1 |

### 11.1 Pins and operating conditions

The pins are those of the 3.3 V clamp (section 1). The corners are listed
below.

| Corner | Process | Supply | Temperature | Passives |
|--------|---------|--------|-------------|----------|
| tt     | tt      | 1.2 V  | 27 C        | typical  |
| slow   | ss      | 1.08 V | -20 C       | wcs      |
| fast   | ff      | 1.32 V | 70 C        | bcs      |

The window is set by the protected sg13_lv devices. Their drain-source
breakdown at L 0.13 um is 2.0 V minimum and 2.7 V target for the NMOS
(SG13G2 Process Specification, section 2.1), and the kit gives no pulsed
oxide breakdown. The 2.5 V limit is the 3.3 V clamp's ratio of limit to
breakdown applied to the LV NMOS. The simulated devices have no breakdown.
Note that the plateau of a 1.5 kV discharge, 1.90 to 1.97 V at the
sign-off corners and 2.14 V at ss, 70 C with bcs passives (LV
crossings), sits at the LV
NMOS's minimum drain breakdown. The trigger's sg13_lv gates see up to
2.0 V during that discharge, up to 2.0 V on the leading edge of a
powered overshoot to 3.0 V before the clamp fires (2.5 V before the
absolute trip) and up to 2.25 V under a discharge into the powered rail,
above their 1.65 V rating, and the switch sees up to 2.19 V from drain to source there.

### 11.2 Results

The rows and their figures at each corner are listed below (schematic,
LV spec run). The rows leakage and quiescent are judged at one corner
each. gate_hold_mismatch takes eight mismatch samples at tt.

| Row | Figure | tt | slow | fast | Limit |
|-----|--------|----|------|------|-------|
| clamp_typical, peak_rail | peak rail, 1.5 kV HBM (V) | 1.93 | 1.90 | 1.97 | 2.5 |
| gate_rise | gate above 90% of the pad (ns) | 0.69 | 0.58 | 0.81 | 20 |
| gate_hold | gate over rail at 300 ns | 0.956 | 0.965 | 0.946 | 0.5 or more |
| gate_hold_mismatch | the same, worst of 8 samples | 0.9556 | | | 0.5 or more |
| leakage | supply current at 1.32 V, 70 C (nA) | | | 2789 | 8000 |
| quiescent | supply current at 1.2 V, 27 C (nA) | 75.5 | | | 200 |
| ramp_20us | switch current, 20 us ramp to 1.32 V (uA) | 0.118 | 0.544 | 2.70 | 10 |
| ramp_1ms | switch current, 1 ms ramp to 1.32 V (uA) | 0.077 | 0.0060 | 2.70 | 10 |
| overshoot_stable | falling gate crossings, 1.2 to 3.0 V overshoot | 0 | 0 | 0 | 1 |
| overshoot_fires | switch current during the overshoot (mA) | 497 | 551 | 455 | 100 or more |
| overshoot_firings, overshoot_long_firings | firings on the 400 ns and 2 us overshoots | 1, 1 | 1, 1 | 1, 1 | 1 |
| overshoot_release | switch current 2 to 4 us after it (uA) | 0.070 | 0.0001 | 2.51 | 10 |
| turnon_release | switch current 9 to 19 us after a 100 ns step through 20 ohm (uA) | 0.071 | 0.0001 | 2.70 | 10 |
| turnon_firings | firings after the step | 1 | 1 | 1 | 1 |
| powered_peak | peak rail, 1.5 kV HBM into the powered rail (V) | 2.17 | 2.11 | 2.21 | 2.5 |
| powered_single | one firing and one release, hold set | yes | yes | yes | |
| step_quiet | switch current on a 1.32 to 1.52 V step in 10 ns (uA) | 1.16 | 1.00 | 3.92 | 10 |
| second_peak | peak rail, second discharge around the release (V) | 3.69 | 3.22 | 4.38 | 2.5, open |
| negative_peak | most negative rail, -1.5 kV HBM (V) | -1.22 | -1.21 | -1.23 | -2.5 or above |
| model_agreement | model against transistors at 1 A | | | | open, no model yet |

At the fast corner the ramp, release and turn-on rows read the switch's
own standby current (2.70 uA), not a firing. The release and ramp rows
hold 10 uA for that reason, while a held clamp draws about 190 mA from
the overshoot's 10 ohm source.

The waveforms of every bench were read at each corner. A 1.5 kV discharge
reaches a first peak of 1.41 to 1.79 V within 0.3 ns, the gate follows
within 1 ns, and the rail's plateau at 10 ns is the figure above. The gate
stays above 0.82 of the rail from 5 to 300 ns. The overshoot fires the
clamp once, with the rail at 1.86 to 2.01 V (2.51 to 2.54 V before the
absolute trip). The clamp holds the rail at 0.99 to 1.08 V through the
overshoot and then at 0.68 to 0.79 V on the 1.2 V source, lets go once,
0.37 us (fast) to 1.87 us (slow) after the overshoot, and stays off. The
turn-on fires once and lets go 0.80 to 2.34 us after the step. Neither
ramp fires the clamp.

Note that gate_rise times the gate against the pad, which the rail bus
holds 0.29 V above the gate's own rail at 0.97 A. The gate therefore
passes 90% of the pad in the first 2 ns, while the current is still
small, reaching 0.921 of it at the fast corner, and sits at 0.82 to 0.87
of the pad on the plateau. Extra drop on the rail bus, as an extracted
layout may add, narrows this row first.

### 11.3 Hold

A fired 1.2 V clamp holds a 1.08 V rail near 0.8 V at the slow corner,
and there the hold sense trips near 0.27 V, while the hold's time
constant is 2.4 us with wcs passives at -20 C. The hold therefore lasts
about three times as long at the slow corner as at the fast one. The hold
capacitor of 0.41 pF balances the two ends: a sustained overshoot is held
for 0.56 us at the fast corner (the 2 us copy of the overshoot bench), and
the clamp lets go 1.85 us after a 400 ns overshoot at the slow corner,
0.15 us inside the release row's window. With the 3.3 V clamp's 0.68 pF
it let go only after 2.97 us and drew 40.9 mA in that window; that
capacitor is the planted fault lv_hold_capacitor, caught by the LV
sign-off run. The hold sets H straight from the rail, without the 3.3 V
hold's threshold drop, which would leave H at 0.6 V on a 1.08 V rail.

An overshoot that outlasts the hold is let go once, and the clamp does not
fire again (overshoot_long_firings). HL's P sits in series with a P gated
by B, so HL can rise only while the NOR holds B low, and the rail's jump
toward the overshoot's 3.0 V on release can no longer lift it. Before
this the clamp let go twice, 2 ns apart, at every corner (failures
entries 46 and 51). The series P of 12 um lets HL rise 0.43 to 0.65 ns
after A at the set, faster than the single 2 um P before it.

### 11.4 Standby

The supply current by part at the fast corner is listed below (schematic,
idle bench, 1.32 V, 70 C), before the absolute trip (LV sign-off) and now
(LV spec run). The slow corner draws 0.49 nA (`signoff sim` of the idle
bench, 2026-12-25).

| Part | Before (nA) | Now (nA) |
|------|-------------|----------|
| switch, 1800 um | 2703.5 | 2703.5 |
| trigger: buffer | 62.1 | 63.6 |
| trigger: hold | 9.9 | 10.9 |
| trigger: detector | 0.29 | 0.52 |
| diode n-wells by the PNP estimate | 0.52 | 0.52 |
| gmin | 0.005 | 0.005 |
| rest (diode channels and junctions, reverse units) | 9.9 | 9.9 |
| total | 2786.3 | 2789.0 |

The trigger's own current rose from 72.3 to 75.0 nA at the fast corner,
3.7%, and by 1.9 to 3.1% at slow and tt, within the change's budget of 5%.
Most of the rise is gate tunnelling of the first stage's wider P and of
the devices added to the hold (failures entry 51).

The switch is 97% of the standby current. An sg13_lv NMOS at L 0.13 um
leaks about 1.5 nA per um at this corner, and a longer channel leaks more,
because its threshold falls with length. Every P device of the trigger is
at L 0.18 um, which leaks 0.7 nA per um off against 2.5 nA at L 0.13 um.

These figures rest on the kit's sg13_lv model alone. As a second source,
the kit's sg13g2_inv_1 was simulated from the kit's own netlist against
the leakage that the kit's standard-cell Liberty gives at its three
corners (LV leakage check). The off NMOS agrees within 7% at every
corner. The off PMOS agrees within 4% once the gates' tunnelling current
from the high input is counted, which the Liberty includes. Note that the
Liberty was characterised by the kit, most likely from the same models,
so the check confirms the model as it runs here, not the silicon.

The megohm nodes must stay near their standby levels against the
sg13_lv leakage, or the detector would sag toward its trip and the hold
would start early. Their levels at the end of the 5 ms idle run are listed
below (schematic, LV sign-off, idle bench).

| Node | Set by | tt | fast | Rail |
|------|--------|----|------|------|
| detector node x | 750 kOhm to the rail | 1.19998 V | 1.31985 V | 1.2 / 1.32 V |
| reset gate bd | 750 kOhm to hb | 1.19998 V | 1.31980 V | 1.2 / 1.32 V |
| hold node h | 2.25 MOhm to ground, release N on | 1.9 uV | 33.9 uV | |

At the fast corner the detector node sits 0.15 mV below the rail, 0.2 nA
through its resistor, and the reset gate 0.2 mV below it, so neither is
near a trip. At the five crossed corners both stay within 0.24 mV of the
rail (LV crossings).

### 11.5 Crossed corners

The clamp's benches ran once at the five crossed corners on the changed
trigger (LV crossings). Every row held, the typical-only quiescent row
and the open second_peak aside. The figures are listed below.

| Figure | ss, bcs, -20 C, 1.08 V | ss, bcs, 70 C, 1.08 V | ff, wcs, 70 C, 1.32 V | ff, wcs, -20 C, 1.32 V | ff, bcs, 70 C, 1.08 V | Limit |
|--------|------|------|------|------|------|-------|
| trigger's standby current (nA) | 0.22 | 2.31 | 75.0 | 7.34 | 62.2 | |
| peak rail, 1.5 kV HBM (V) | 1.90 | 2.14 | 1.97 | 1.78 | 1.97 | 2.5 |
| switch peak, 20 us ramp (uA) | 0.57 | 0.13 | 2.70 | 0.16 | 2.70 | 10 |
| switch peak, 1 ms ramp (uA) | 0.0063 | 0.049 | 2.70 | 0.046 | 2.70 | 10 |
| switch current after the overshoot (uA) | 0.0001 | 0.044 | 2.51 | 0.041 | 2.51 | 10 |
| releases on the 2 us overshoot | 1 | 1 | 1 | 1 | 1 | |
| switch current after the turn-on (uA) | 0.0001 | 0.041 | 2.70 | 0.046 | 2.30 | 10 |
| firings after the turn-on | 1 | 1 | 1 | 1 | 1 | 1 |
| powered peak (V) | 2.11 | 2.10 | 2.22 | 2.25 | 1.96 | 2.5 |
| switch current on a 15% supply step (uA) | 1.01 | 1.17 | 3.91 | 1.13 | 3.92 | 10 |
| second discharge, worst of three (V) | 3.64 | 3.97 | 3.74 | 3.54 | 3.96 | 2.5, open |

At ff, 70 C with wcs passives, the tight case of the 20 us ramp before
the change (5.03 uA, drawn at 0.2 V of rail), the largest current during
the ramp is now 2.14 uA, and the row reads 2.70 uA, the switch's own
standby current once the ramp has ended.

A supply ramp wakes the trigger below 0.3 V of rail, where every stage
sits half way, and a detector node that lags the rail by tau times the
ramp's slope reads as low. With tau 1.0 us the 20 us ramp drove 33.4 uA
through the switch at ff, 70 C and wcs passives, so the detector's
capacitor went from 1.33 to 0.80 pF (tau 0.6 us), and the buffer's NOR
and output stages were sized to hold the gate down there (failures
entries 45 and 47).

### 11.6 Switch size

The switch's width was swept from 14 to 20 units of 100 um with the rest
of the clamp unchanged (LV switch size). The figures are listed below.

| Units | Width (um) | Peak rail tt / slow / fast (V) | gate_rise, worst (ns) | Supply at fast (uA) |
|-------|------------|--------------------------------|-----------------------|---------------------|
| 14 | 1400 | 2.07 / 2.06 / 2.10 | 0.60 | 2.19 |
| 16 | 1600 | 1.99 / 1.97 / 2.03 | 0.71 | 2.49 |
| 18 | 1800 | 1.93 / 1.90 / 1.97 | 0.83 | 2.79 |
| 20 | 2000 | 1.88 / 1.85 / 1.92 | 0.94 | 3.08 |

Each 100 um unit costs 0.148 uA at the fast corner (1.48 nA per um). At
the current peak of 0.97 A the 18-unit switch has 1.41 to 1.50 V of gate
drive and 0.48 to 0.51 V from drain to source, and one unit at 0.5 V
with its source lifted to the source bus carries 53.5 to 54.6 mA, so
1000 um would carry about 0.54 A. With 18 units the peak stays below the
LV NMOS's 2.0 V minimum drain breakdown at every sign-off corner, and 16
units would save 0.30 uA but reach 2.03 V at the fast corner.

### 11.7 Switch choice

The switch was chosen by measuring three clamps on the LV idle and hbm
benches (LV comparison). The thick-oxide column is the same clamp with
its switch in sg13_hv_nmos at L 0.45 um, the kit's shortest thick gate,
widened until its worst peak came within 2.5 V. No width reached the LV
switch's 1.97 V: above about 70 units the first peak, which comes while
the buffer is still turning a larger gate on, sets the worst figure. The
kit's column is the RC, inverter and switch of sg13g2_IOPadVdd from the
kit's IO netlist, without the antenna diode on its switch gate, because
the kit's dantenna model makes the discharge transient crawl. The figures
are listed below.

| Clamp | Switch | Switch area (um2) | Peak rail tt / slow / fast (V) | Supply at fast (nA) | Supply at tt (nA) |
|-------|--------|-------------------|--------------------------------|---------------------|-------------------|
| fujclamp_lv | 1800 um sg13_lv_nmos, L 0.13 um | 4,441, estimated | 1.93 / 1.90 / 1.97 | 2,790 | 75.5 |
| thick-oxide switch | 5200 um sg13_hv_nmos, L 0.45 um | 17,689, estimated | 2.45 / 2.41 / 2.49 | 91.3 | 3.24 |
| kit's sg13g2_IOPadVdd | 757 um sg13_hv_nmos, L 0.6 um | 2,085, drawn | 6.84 / 6.86 / 6.71 | 1.53 | 0.018 |

Each choice has its cost. The LV switch holds the lowest peak, with
0.53 V of the window left, on the smallest estimated area of the two
project switches, and pays for it with 2.7 uA of hot standby current
through the switch. The thick-oxide switch cuts the hot supply current
30 times, to 91 nA, most of it then in the LV trigger, but it needs
2.9 times the width, four times the area and ten times the gate area on
the same buffer, and it meets the 2.5 V limit with no margin for the
extraction and the slower extracted turn-on still to come. The kit's
clamp leaks least, but with no diode in series and 757 um of switch it
peaks 4.4 V above the limit. fujclamp_lv therefore keeps the LV switch,
and a rail whose standby budget is below a few microamperes when hot must
take the thick-oxide switch with its area and the risk to its peak.

### 11.8 Powered rail

The 1.2 V clamp has the powered, step and second benches of the 3.3 V
clamp (sections 6.4 to 6.6), at its own supply. Its first stage is an
absolute trip too: a 6 um P at L 0.18 um against an N of 0.15 um by
0.5 um, whose small gate draws little tunnelling current from the
detector node. A P-strong inverter on BD holds A low while the detector
reset is on, because the lower trip otherwise fired on the rail's jump
into a 3.0 V overshoot on release. The table gives the figures before and
after the change (schematic; before from `signoff sim` of the powered
bench on the circuit before the change, doc/failures.md entry 49, after
from the LV spec run).

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| powered peak before (V) | 2.77 | 2.54 | 2.96 | |
| powered peak now (V) | 2.17 | 2.11 | 2.21 | 2.5 |
| first 0.1 A in the switch before (ns) | 2.18 | 2.05 | 2.26 | |
| first 0.1 A in the switch now (ns) | 1.53 | 1.59 | 1.45 | |
| firings and releases before | 1, 1 | 1, 1 | 2, 2 | |
| firings and releases now | 1, 1 | 1, 1 | 1, 1 | one each |
| largest switch Vds now (V) | 1.67 | 1.53 | 1.79 | |
| supply current before (nA) | 75.5 | 0.48 | 2786 | 200 at tt, 8000 at fast |
| supply current now (nA) | 75.5 | 0.49 | 2789 | 200 at tt, 8000 at fast |
| fastest ramp that does not fire, before (us) | 3.44 | 3.17 | 6.41 | |
| fastest ramp that does not fire, now (us) | 2.98 | 3.11 | 2.80 | |
| smallest supply step from 1.32 V that fires (V) | 0.58 | 0.63 | 0.51 | 0.198 must not |

The step row (1.32 to 1.52 V in 10 ns) reads 1.00 to 3.92 uA, the step's
displacement current and, at the fast corner, the switch's standby
current. The ramp times come from `make ramp-time` before and after the
change, and the steps from `make step-fire` (doc/ramp_time_lv.md,
doc/step_fire_lv.md). No step up to +0.8 V fired the clamp before the
change.

A second discharge around the release (row second_peak) is listed below
(schematic, LV spec run). It is open in signoff/pending after three
recorded attempts (doc/out_of_reach).

| Second discharge | tt (V) | slow (V) | fast (V) | Limit |
|------------------|--------|----------|----------|-------|
| 200 ns before the release | 3.69 | 3.22 | 4.38 | 2.5 |
| at the release | 1.80 | 1.81 | 1.87 | 2.5 |
| 50 ns after the release | 2.19 | 1.87 | 2.31 | 2.5 |

The discharges at and after the release are clamped, since the reset
lets the detector node go and the first stage fires on the rail's rise. A
discharge 200 ns before the release meets a hold near its end, which the
rising rail ends 6 to 9 ns into the discharge, and the clamp fires again
within 0.5 ns, with some chatter at tt and fast. A hold sense that lags
the rail holds it at tt and slow, but not at the fast corner, where the
hold of 0.72 us runs out during the discharge (doc/failures.md,
entry 52).

