# fujclamp

fujclamp is a 3.3 V power-rail ESD clamp on IHP SG13G2 for the power-gated
sensor and LED-driver rails of a wearable chip. Two forward p+/n-well
diodes, each the drains of sg13_hv PMOS devices whose gate, source and
n-well are the cathode, sit over a 2000 um sg13_hv NMOS switch. An
rhigh/cap_cmim detector (tau 1.0 us) fires the switch through a tapered
three-stage driver on a fast edge. A hold timer keeps the fired switch on
for 0.7 to 2.2 us, so the clamp holds a powered rail steady instead
of oscillating against the supply's impedance, and a detector reset keeps
the rail's recovery on release from firing it again. Its figure of merit is
standby leakage when hot, and it holds a 1.5 kV human-body-model discharge
below 6.5 V.

## Block diagram

```
 VDD --[0.3 ohm est.]--+ rail ------------------+-------------------+
                       |                        |                   |
                 [detector]                  [buffer]          [diode string]
         rhigh 750 k   | x ---> inv1 -a-> NOR -b-> inv3 ---+    D1: 4 units, n1
         cmim 1.34 pF  |          |        ^ hl  |         | g  D2: 4 units, n2
         reset P <-bd--|          a        |     b         |         |
                 ^     |          v        |     v         |         |
                 +-hb-------- [hold timer: rhigh 2.25 M, cmim 0.68 pF] |
                       |                                   |         |
 VSS ------------------+-----------------------------------+--> [switch] 20 units
                                                                     |
 VSSC --[0.2 ohm est.]-----------------------------------------------+ source bus
```

Each box is one hand-written subcircuit in circuits/. The top,
circuits/fujclamp.sp, joins them with estimated bus resistances and wire
loads and one kit pnpMPA a drawn drain as the estimate of the vertical PNPs,
which Magic does not extract.

## Results

The table gives the worst figure over the corners tt, slow (ss, 3.0 V,
-20 C) and fast (ff, 3.6 V, 70 C). Every figure comes from the schematic,
in the run `signoff run signoff/fujclamp.toml` of 2026-12-24; no layout is
drawn yet. doc/datasheet.md has the figures at each corner.

| Row | Figure | Worst | Limit | Status |
|-----|--------|-------|-------|--------|
| leakage | supply current at 3.6 V, 70 C, ff | 23.5 nA | 300 nA | met on the schematic |
| leakage_stretch | the same | 23.5 nA | 100 nA | met on the schematic (stretch) |
| quiescent | supply current at 3.3 V, 27 C, tt | 1.16 nA | 20 nA | met on the schematic |
| clamp_typical | peak rail, 1.5 kV HBM, tt | 4.66 V | 6.5 V | met on the schematic |
| peak_rail | peak rail, 1.5 kV HBM | 4.69 V (fast) | 6.5 V | met on the schematic |
| gate_rise | gate above 90% of the rail | 1.31 ns (fast) | 20 ns | met on the schematic |
| gate_hold | gate over rail at 300 ns | 0.974 (fast) | 0.5 or more | met on the schematic |
| gate_hold_mismatch | the same, 8 mismatch samples at tt | 0.9786 | 0.5 or more | met on the schematic |
| ramp_20us | switch current, 20 us ramp to 3.6 V | 0.41 uA (tt) | 10 uA | met on the schematic |
| ramp_1ms | switch current, 1 ms ramp to 3.6 V | 0.020 uA (slow) | 10 uA | met on the schematic |
| overshoot_release | switch current 2 to 4 us after the overshoot | 0.0022 uA (fast) | 1 uA | met on the schematic |
| overshoot_stable | falling gate crossings during the overshoot | 0 | 1 | met on the schematic |
| overshoot_fires | switch current during the overshoot (own row) | 413 mA (fast) | 100 mA or more | met on the schematic |
| turnon_release | switch current 9 to 19 us after a 100 ns step through 20 ohm (own row) | 0.0025 uA (fast) | 1 uA | met on the schematic |
| model_agreement | model against transistors at 1 A | not built | 10% | pending |

The peak rail is the worse of the clamp with and without its PNP estimates.
The rows that the specification sets on the extracted layout (leakage,
peak_rail) are judged on the schematic until the cells are drawn. An
overshoot longer than the hold (0.69 us at the fast corner) is clamped only
for the hold, as datasheet section 6 shows.

## Set-up and tests

On a fresh machine of this kind, from the project's root:

```
bash scripts/setup.sh     # apt and pip packages, and a check of the tools below
make test                 # pytest, then signoff run on each configuration, then the open list
```

`.ci/run` runs exactly these two. `make sim CORNER=slow` runs every bench
at one corner while designing, `make crossings` runs every bench at the
crossed corners of crossings/ outside CI, `make plots` redraws doc/hbm.png
and doc/overshoot.png from the last sign-off run, and `make well-network`
compares a diode unit with and without the kit's bulk network.

The project needs these tools, which the machine image provides:

| Tool | Use |
|------|-----|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit in $PDK_ROOT | device models |
| python3 with numpy, pytest and matplotlib | measurement code, its tests and the plots |

SIGNOFF OPEN means that everything that failed is on the open list,
signoff/pending, which CI prints. That list holds every row not met yet,
every part and fault of the specification not built yet, and the planted
fault detector_swapped, which no longer gives a figure (doc/failures.md,
entry 17).

## Contents

The project is laid out as follows.

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a block, the vertical PNP estimate, and the top |
| benches/ | ngspice decks of the idle, hbm, ramp, overshoot and turnon benches |
| measure/ | the figures of each bench from its waveforms |
| signoff/ | the configuration, the locked limits and the open list |
| crossings/ | the configuration of the crossed corners, run outside CI |
| tests/ | pytest tests, which write their own waveform inputs at run time, and planted faults (tests/faults/) |
| doc/ | datasheet, design review, design failures and plots |
| scripts/ | set-up, plots and the bulk-network comparison |
