# fujclamp

fujclamp is a 3.3 V power-rail ESD clamp on IHP SG13G2 for the power-gated
sensor and LED-driver rails of a wearable chip. Two forward p+/n-well
diodes, each the drains of sg13_hv PMOS devices whose gate, source and
n-well are the cathode, sit over a 2000 um sg13_hv NMOS switch. An
rhigh/cap_cmim detector (tau 1.0 us) fires the switch through a tapered
three-stage driver on a fast edge. The driver's first stage trips once the
rail stands about one PMOS threshold above the detector node, so a
discharge into the rail in use is caught near the supply plus 0.8 to 1 V,
not at twice the supply. A hold timer keeps the fired switch on
for 0.58 to 1.64 us after one firing (the hold cell's own row at the
sign-off corners, extracted, in `signoff run signoff/fujclamp_hold.toml`
of 2026-12-24), and a detector reset holds the detector node on the rail
until 7 to 16 ns after the release (datasheet section 3). A powered rail
that recovers within that time, as 100 pF behind 10 to 20 Ohm does, is
held steady instead of oscillating against the supply's impedance, and its
recovery does not fire the clamp again. With 10 nF on the rail, or 100 pF
behind 50 or 100 Ohm, the clamp fires again after every hold (datasheet
section 6.3). Four reverse units of the kit's ESD diodes carry a
discharge of the other polarity from VSS to the rail. Its figure of merit
is standby leakage when hot, 4.34 nA at 3.6 V and 70 C, and it holds a
1.5 kV human-body-model discharge below 6.5 V, into the unpowered rail
(4.69 V) and into the powered one (5.40 V).
A second discharge within about 200 ns before the hold ends is not held
below 6.5 V (7.0 V at worst, 7.2 V at a crossed corner), and that row
stays open.

fujclamp_lv is its 1.2 V version for the chip's power-gated 1.2 V rails
(1.08 to 1.32 V), built from sg13_lv devices. It has one diode of four
units over an 1800 um sg13_lv NMOS switch, the same detector, buffer and
hold structure in sg13_lv devices, and the 3.3 V clamp's reverse units. It
holds a 1.5 kV discharge to 1.97 V at worst against its 2.5 V limit, or
2.21 V on the powered rail, and leaks 2.79 uA at 1.32 V and 70 C, almost all of it the thin-oxide switch's
own standby current. Its cells are not drawn yet, so its figures are from
the schematic.

## Block diagram

```
 VDD --[0.3 ohm est.]--+ rail ------------------+-------------------+------------------+
                       |                        |                   |                  |
                 [detector]                  [buffer]          [diode string]     [reverse unit]
         rhigh 750 k   | x ---> inv1 -a-> NOR -b-> inv3 ---+    D1: 4 units, n1    4 units, cathode
         cmim 1.34 pF  |          |        ^ hl  |         | g  D2: 4 units, n2    on the rail
   reset P, 150 k <-bd-|          a        |     b         |         |                  | anode
                 ^     |          v        |     v         |         |                  |
                 +-hb-------- [hold timer: rhigh 2.25 M, cmim 0.68 pF] |                  |
                       |                                   |         |                  |
 VSS ------------------+-----------------------------------+--> [switch] 20 units       |
  |                                                                  |                  |
  +--[0.2 ohm est.]--------------------------------------------------)------------------+
                                                                     |
 VSSC --[0.2 ohm est.]-----------------------------------------------+ source bus
```

Each box is one hand-written subcircuit in circuits/ and one Magic script
in layout/ that draws it from the kit's device generators. The top,
circuits/fujclamp.sp, is not drawn: it joins the cells with estimated bus
resistances and wire loads, and one bipolar device a diode unit, the kit's
pnpMPA card at the unit's drawn areas, as the estimate of its vertical
PNP, which Magic does not extract.

The 1.2 V clamp differs as below. Its cells are the fujclamp_lv_ cells of
circuits/, and its top is circuits/fujclamp_lv.sp.

```
 VDD --[0.3 ohm est.]--+ rail -------------------------------+-----------------+----------------+
                       |                                     |                 |                |
                 [lv detector] x --> [lv buffer] --------+   [lv diode]        [reverse unit]
                 750 k, 1.34 pF      inv1, NOR, inv3     | g  4 units, n1      4 units, the
                 reset P <-bd--      P at L 0.18 um      |         |           3.3 V clamp's
                       ^                  ^ hl           |         |                | anode
                       +--- [lv hold timer: 2.25 M, 0.41 pF]       |                |
                       |                                 |         |                |
 VSS ------------------+---------------------------------+--> [lv switch] 18 x 100 um |
 VSSC --[0.2 ohm est.]---------------------------------------------+ source bus     |
 VSS  --[0.2 ohm est.]--------------------------------------------------------------+ anode bus
```

## Results

### The 3.3 V clamp

The table gives the worst figure over the corners tt, slow (ss, 3.0 V,
-20 C) and fast (ff, 3.6 V, 70 C), from the run `signoff run
signoff/fujclamp.toml --only spec` of 2026-12-25 (the rows without the
planted faults), and for the overshoot rows from `signoff sim` of the
overshoot bench at each corner after its step was held to 1 ns. A figure
marked extracted comes from the drawn cells' extracted netlists, with
Magic's fingers folded back into the schematic's device form and every
extracted capacitor kept, in the schematic top. A figure marked model
comes from model/fujclamp.va, fitted at each corner to the extracted cells
by the model bench. doc/datasheet.md has the figures at each corner.

| Row | Figure | Worst | Limit | Status |
|-----|--------|-------|-------|--------|
| leakage | supply current at 3.6 V, 70 C, ff | 4.34 nA | 300 nA | met, extracted |
| leakage_stretch | the same | 4.34 nA | 100 nA | met, extracted (stretch) |
| quiescent | supply current at 3.3 V, 27 C, tt | 0.195 nA | 20 nA | met, extracted |
| clamp_typical | peak rail, 1.5 kV HBM, tt | 4.64 V | 6.5 V | met, extracted |
| peak_rail | peak rail, 1.5 kV HBM | 4.69 V (fast) | 6.5 V | met, extracted |
| gate_rise | gate above 90% of the rail | 2.61 ns (fast) | 20 ns | met, extracted |
| gate_hold | gate over rail at 300 ns | 0.974 (fast) | 0.5 or more | met, extracted |
| gate_hold_mismatch | the same, 8 mismatch samples at tt | 0.97888 | 0.5 or more | met, extracted |
| ramp_20us | switch current, 20 us ramp to 3.6 V | 0.75 uA (slow) | 10 uA | met, extracted |
| ramp_1ms | switch current, 1 ms ramp to 3.6 V | 0.015 uA (slow) | 10 uA | met, extracted |
| overshoot_release | switch current 2 to 4 us after the overshoot | 0.015 uA (slow) | 1 uA | met, extracted |
| overshoot_stable | falling gate crossings during the overshoot | 0 | 1 | met, extracted |
| overshoot_fires | switch current during the overshoot (own row) | 443 mA (fast) | 100 mA or more | met, extracted |
| overshoot_firings, overshoot_long_firings | firings on a 400 ns and a 2 us overshoot (own rows) | 1 | 1 | met, extracted |
| turnon_release | switch current 9 to 19 us after a 100 ns step through 20 ohm (own row) | 0.0026 uA (fast) | 1 uA | met, extracted |
| turnon_firings | firings after that step (own row) | 1 | 1 | met, extracted |
| negative_peak | most negative rail, -1.5 kV HBM (own row) | -1.23 V (fast) | -2.5 V or above | met, extracted |
| powered_peak | peak rail, 1.5 kV HBM into the rail held at its supply through 10 ohm (own row) | 5.40 V (fast) | 6.5 V | met, extracted |
| powered_single | one firing and one release, hold set, on that discharge (own row) | yes | | met, extracted |
| step_quiet | switch current on a 3.6 to 4.14 V supply step in 10 ns (own row) | 3.63 uA (fast) | 10 uA | met, extracted |
| second_peak | peak rail, a second discharge around the release (own row) | 6.98 V (tt) | 6.5 V | open, extracted, three attempts recorded |
| model_agreement | Verilog-A model against the extracted cells, peak rail at 1.5 kV | 3.74% (slow) | 10% | met, model against extracted |
| model_peak | peak rail at 1.5 kV, model (own row) | 4.73 V (slow) | 6.5 V | met, model |

Each drawn cell also passes its own configuration (signoff/CELL.toml):
zero DRC errors, an LVS match and one row on the cell alone, listed in
datasheet section 8 with the drawn areas. The drawn cells take
46,400 um2; with an estimated 20,000 um2 of buses the clamp is about
0.066 mm2. The model gives a peak rail of 5.61 to 5.70 V at 2 kV, against
5.59 to 5.69 V on the extracted cells. The minimum supply ramp time at the
sign-off corners is 6.7 us (extracted, `make ramp-time` of 2026-12-25),
against 8.9 us before the absolute trip. At ff with wcs passives a 6.7 us
ramp fires the clamp, and only the 20 us ramp has been shown not to
(datasheet section 6.1).

Before the absolute trip the powered discharge peaked at 6.81 to 7.09 V
and the switch took 0.1 A 4.3 to 4.4 ns into the pulse. It now peaks at
4.92 to 5.40 V and the switch conducts after 2.53 to 2.65 ns (extracted,
datasheet section 6.4). The smallest supply step from 3.6 V that fires the
clamp is given in datasheet section 6.5, and the second discharge in
section 6.6.

At 3.6 V, 70 C and the fast corner the clamp draws 4.34 nA (4.25 nA before
the absolute trip). Of that, 1.89 nA is the switch and 1.03 nA the
string's n-wells by the PNP estimate, whose figure the kit's n-well diode
models put between 0.03 and 0.68 nA (datasheet section 4). The kit's own
3.3 V rail clamp on the same benches is compared in datasheet section 10.

An overshoot longer than the hold (0.64 us at the fast corner) is clamped
only for the hold, as datasheet section 6 shows. A supply that rises
faster than the minimum ramp time fires the clamp, which then draws 81 to
92 nC from the supply over its hold on the turn-on bench's 100 pF behind
20 Ohm (datasheet section 6.3).

### The 1.2 V clamp

The table gives the worst figure over the corners tt (1.2 V, 27 C), slow
(ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 70 C) from the run `signoff run
signoff/fujclamp_lv.toml --only spec` of 2026-12-25. Every figure is from the
schematic, since no 1.2 V cell is drawn yet. Datasheet section 11 has the
figures at each corner.

| Row | Figure | Worst | Limit | Status |
|-----|--------|-------|-------|--------|
| clamp_typical | peak rail, 1.5 kV HBM, tt | 1.93 V | 2.5 V | met, schematic |
| peak_rail | peak rail, 1.5 kV HBM | 1.97 V (fast) | 2.5 V | met on the schematic; open until the cells are drawn and extracted |
| overshoot_stable | falling gate crossings during a 1.2 to 3.0 V overshoot | 0 | 1 | met, schematic |
| model_agreement | model against transistors, peak rail at 1 A | none | 10% | open, no 1.2 V model yet |
| leakage | supply current at 1.32 V, 70 C, ff (own row) | 2789 nA | 8000 nA | met, schematic |
| quiescent | supply current at 1.2 V, 27 C, tt (own row) | 75.5 nA | 200 nA | met, schematic |
| gate_rise | gate above 90% of the pad (own row) | 0.81 ns (fast) | 20 ns | met, schematic |
| gate_hold | gate over rail at 300 ns (own row) | 0.946 (fast) | 0.5 or more | met, schematic |
| gate_hold_mismatch | the same, 8 mismatch samples at tt (own row) | 0.9556 | 0.5 or more | met, schematic |
| ramp_20us | switch current, 20 us ramp to 1.32 V (own row) | 2.70 uA (fast) | 10 uA | met, schematic |
| ramp_1ms | switch current, 1 ms ramp to 1.32 V (own row) | 2.70 uA (fast) | 10 uA | met, schematic |
| overshoot_release | switch current 2 to 4 us after the overshoot (own row) | 2.51 uA (fast) | 10 uA | met, schematic |
| overshoot_fires | switch current during the overshoot (own row) | 455 mA (fast) | 100 mA or more | met, schematic |
| overshoot_firings, overshoot_long_firings | firings on a 400 ns and a 2 us overshoot (own rows) | 1 | 1 | met, schematic |
| turnon_release | switch current 9 to 19 us after a 100 ns step through 20 ohm (own row) | 2.70 uA (fast) | 10 uA | met, schematic |
| turnon_firings | firings after that step (own row) | 1 | 1 | met, schematic |
| negative_peak | most negative rail, -1.5 kV HBM (own row) | -1.23 V (fast) | -2.5 V or above | met, schematic |
| powered_peak | peak rail, 1.5 kV HBM into the rail held at its supply through 10 ohm (own row) | 2.21 V (fast) | 2.5 V | met, schematic |
| powered_single | one firing and one release, hold set, on that discharge (own row) | yes | | met, schematic |
| step_quiet | switch current on a 1.32 to 1.52 V supply step in 10 ns (own row) | 3.92 uA (fast) | 10 uA | met, schematic |
| second_peak | peak rail, a second discharge around the release (own row) | 4.38 V (fast) | 2.5 V | open, schematic, three attempts recorded |

At the fast corner the ramp, release and turn-on rows read the switch's
own standby current of 2.70 uA, not a firing. Before the absolute trip the
powered discharge peaked at 2.54 to 2.96 V, and the clamp fired twice at
the fast corner (datasheet section 11.8).

The switch was chosen by measurement (`make lv-compare`, 2026-12-24,
schematic, datasheet section 11.7). The LV switch peaks at 1.97 V worst
and draws 2.79 uA at 1.32 V and 70 C. The same clamp with a thick-oxide
switch needs 5200 um of sg13_hv_nmos at L 0.45 um, four times the area,
to reach 2.49 V, with no margin left, and draws 91 nA. The kit's
core-supply clamp (sg13g2_IOPadVdd, without its gate antenna diode)
draws 1.5 nA but peaks at 6.86 V.

## Set-up and tests

On a fresh machine of this kind, from the project's root:

```
bash scripts/setup.sh     # apt and pip packages, and a check of the tools below
make test                 # pytest, the built cells and their rule script, signoff run on each configuration, the open list
```

`.ci/run` runs exactly these two. `make gds` builds the drawn cells into
build/gds and their folded extractions into build/folded, `make rules`
measures LU.b and the wide-metal spacing on them, `make sim CORNER=slow`
runs every bench at one corner while designing, `make crossings` runs
every bench and every cell's unit bench at the crossed corners of
crossings/ outside CI, `make leakage-temperature`, `make ramp-time` and
`make step-fire` run the sweeps of sweeps/ outside CI into
doc/leakage_temperature.csv (with its plot), doc/ramp_time.md and
doc/ramp_time_lv.md, and doc/step_fire.md and doc/step_fire_lv.md (the
smallest supply step that fires each clamp), `make plots` redraws doc/hbm.png,
doc/overshoot.png, doc/powered.png, doc/peak_level.png, doc/clamp_iv.png and doc/layout.png
from the last sign-off run and the built GDS,
`make well-network` compares a diode unit with and without the kit's bulk
network, `make pnp-scaling` runs the one-device checks of the PNP
estimate against the kit's pnpMPA and n-well diodes, and `make kit-clamp`
runs the kit's own rail clamp (read from the kit's IO netlist at run time)
beside fujclamp on the idle, hbm, overshoot and turnon benches into
doc/kit_clamp.md, all outside CI. For the 1.2 V clamp, `make crossings-lv`
runs its benches at the crossed corners, `make lv-switch-size` sweeps its
switch from 14 to 20 units into doc/lv_switch_size.md, `make lv-compare`
runs it beside a thick-oxide switch of the same window and the kit's
core-supply clamp into doc/lv_compare.md, and `make lv-leakage-check`
compares the kit's sg13_lv inverter in ngspice with the kit's Liberty
leakage into doc/lv_leakage_check.md, all outside CI and on the
schematic.

The project needs these tools, which the machine image provides:

| Tool | Use |
|------|-----|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off. Its extract also makes the extraction that the build folds |
| ngspice 45 | every simulation, with the kit's OSDI models |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Magic 8.3 | draws the cells from the kit's device generators |
| KLayout | runs the kit's LVS deck, which gives the reverse unit's ESD diodes that Magic does not extract |
| IHP SG13G2 kit in $PDK_ROOT | device models, Magic tech and generators, KLayout decks |
| $PYTHON_EXE with the klayout module | adds the resistor layers that Magic leaves out of rhigh |
| python3 with numpy, pytest, matplotlib and klayout | measurement code, the model's fits, the folding and rule scripts, their tests and the plots (scripts/setup.sh installs them) |

SIGNOFF OPEN means that everything that failed is on the open list,
signoff/pending, which CI prints. That list now holds the 1.2 V clamp's
model_agreement row, for which no 1.2 V model exists yet, and its layout,
without which peak_rail is met on the schematic only, and the row
second_peak of both clamps, which is unmet after three recorded attempts
each (doc/out_of_reach). Both clamps therefore end SIGNOFF OPEN.

## Contents

The project is laid out as follows.

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a block, the vertical PNP estimate, and the top, for each clamp (the 1.2 V cells are fujclamp_lv_*) |
| layout/ | one Magic script a drawn cell |
| benches/ | ngspice decks of the idle, hbm, hbm_negative, ramp, overshoot, turnon, powered (a discharge into the powered rail), step (a supply step) and second (a second discharge around the release) benches, one unit bench a drawn cell, and the model bench (model.py with its block decks); benches/lv/ holds the 1.2 V clamp's decks |
| model/ | the Verilog-A model |
| measure/ | the figures of each bench from its waveforms, the model's fits, and the reader of the sweep tables |
| signoff/ | each clamp's configuration, the locked limits, one configuration a drawn cell, and the open list |
| crossings/ | the crossed corners of each clamp and the configurations that run them, outside CI |
| sweeps/ | the temperature corners of the leakage sweep, the search settings of the ramp-time and step sweeps and the unit counts of the 1.2 V switch sweep, outside CI |
| tests/ | pytest tests and planted faults (tests/faults/) |
| tests/cases/ | netlists for the folding tests, a small IO netlist for the kit-clamp copy's tests and a small Liberty for the leakage check's tests; the rule tests write their small GDS here at run time |
| doc/ | datasheet, design review, design failures, the records of the attempts on rows out of reach (doc/out_of_reach), sweep results, the kit clamp comparison, the 1.2 V switch sweep, comparison and leakage check, and plots |
| scripts/ | set-up, the GDS build, the resistor layers, the extraction of the ESD cell, the folding and rule scripts, the sweeps, plots, the bulk-network comparison, the PNP scaling runs, the kit clamp comparison, and the 1.2 V switch sweep, comparison and leakage check |
