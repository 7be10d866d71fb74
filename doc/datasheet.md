# fujclamp datasheet

fujclamp is a 3.3 V power-rail ESD clamp on IHP SG13G2 for power-gated
sensor and LED-driver rails. A wide sg13_hv NMOS switch sits under two
forward p+/n-well diodes made of sg13_hv PMOS drains. An rhigh/cap_cmim
detector fires the switch through a tapered three-inverter buffer on a fast
edge and releases it when its time constant runs out.

Every figure below comes from the schematic (no layout is drawn yet), in
the run `signoff run signoff/fujclamp.toml` of 2026-12-24, unless another
run is named.

## 1 Pins

The clamp has three pins.

| Pin  | Function |
|------|----------|
| VDD  | protected rail, 3.0 to 3.6 V in operation |
| VSS  | ground, substrate ties of every unit |
| VSSC | switch source bus, joined to VSS at the ground pad in use |

## 2 Operating conditions

The corners of the sign-off are listed below.

| Corner | Process | Supply | Temperature | Passives |
|--------|---------|--------|-------------|----------|
| tt     | tt      | 3.3 V  | 27 C        | typical  |
| slow   | ss      | 3.0 V  | -20 C       | wcs      |
| fast   | ff      | 3.6 V  | 70 C        | bcs      |

Note that a 3.6 V supply is 0.3 V above the kit's 3.3 V gate rating of the
sg13_hv devices at 27 C. The buffer and switch devices use the rated lengths
(0.6 um N, 0.5 um P).

## 3 Standby

The idle bench ramps the supply in 20 us, holds it for 5 ms and averages
the last 1 ms.

| Figure | tt | fast | Limit |
|--------|----|------|-------|
| supply current (nA) | 1.16 | 23.3 | 20 at tt, 300 at fast (stretch 100) |
| switch current (nA) | 0.026 | 2.51 | |
| current to VSS (nA) | 0.62 | 20.2 | |
| supply current without the PNP estimates (nA) | 0.074 | 5.17 | |
| n1, n2 below the rail (mV) | 52, 89 | 24, 40 | |

Most of the current at the fast corner is the n-well leakage that the
vertical PNP estimates carry to VSS. Note that the supply current also holds
about 0.5 nA that ngspice's gmin passes across the implicit substrate node of
the 160 PNP estimates, which the kit's three-terminal pnpMPA ties to the
simulator's ground. It is counted, not subtracted.

## 4 Discharge

The hbm bench drives an uncharged 100 pF and 1.5 kOhm from a 0 to 1.5 kV
ramp of 10 ns into the unpowered rail, with no decoupling. The peak is the
worse of the clamp with and without its vertical PNP estimates.

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| peak rail (V) | 4.66 | 4.60 | 4.69 | 6.5 |
| peak rail with PNP estimates (V) | 3.67 | 3.69 | 3.66 | |
| first peak (V) | 4.39 | 4.49 | 4.27 | |
| first peak time (ns) | 0.45 | 0.46 | 0.43 | |
| gate above 90% of the rail (ns) | 1.21 | 1.16 | 1.28 | 20 |
| gate over rail at 300 ns | 0.979 | 0.983 | 0.974 | 0.5 or more |
| peak discharge current (A) | 0.965 | 0.965 | 0.965 | |
| peak rail with 100 pF on the rail (V) | 3.33 | 3.54 | 3.15 | |

Under 8 mismatch samples at tt the gate over rail at 300 ns lies between
0.97859 and 0.9786.

The first peak is the highest value before the rail falls by 0.2 V, once it
has passed 1 V. The bench holds the time step at 20 ps with trtol 1, and the
first peak at the slow corner was 4.52 V with a 4 ps step and the default
trtol in a run outside CI, against 4.49 V here, while the peak rail stayed
at 4.602 V.

![Discharge waveforms](hbm.png)

The plot is drawn by scripts/plot_hbm.py (`make plots`) from the waveforms
of the last sign-off run, for the clamp without its PNP estimates.

## 5 Powered rail

The ramp benches raise the supply from 0 to 3.6 V through 1 Ohm with
100 pF on the rail. The overshoot bench lifts a settled 3.3 V rail to 8 V
for 400 ns from 10 Ohm with 10 ns edges.

| Figure | tt | slow | fast | Limit |
|--------|----|------|------|-------|
| switch peak, 20 us ramp (uA) | 0.409 | 0.738 | 0.379 | 10 |
| switch peak, 1 ms ramp (uA) | 0.0031 | 0.0057 | 0.0037 | 10 |
| switch current 2 to 4 us after the overshoot (uA) | 3.7e-5 | 1.7e-7 | 0.0034 | 1 |
| rail during the overshoot (V) | 6.98 | 6.99 | 6.99 | |
| switch current during the overshoot (mA) | 896 | 946 | 825 | |
| largest switch Vds (V) | 5.90 | 5.79 | 6.05 | |
| largest buffer device voltage (V) | 6.64 | 6.66 | 6.64 | |

The clamp fires during the overshoot but holds the rail near 7 V, above the
5.3 V drain breakdown of the sg13_hv NMOS. An RC detector on a powered rail
fires only near 3.3 V over its trip ratio, so a level trigger is needed
to hold an overshoot lower.

## 6 Area

No cell is drawn yet. From device footprints the clamp is estimated at
0.02 to 0.03 mm2, two thirds of it in the eight diode units of 1000 um of
PMOS each.

## 7 Model

The Verilog-A model of the peak rail over 0.25 to 2 kV is not built yet.
