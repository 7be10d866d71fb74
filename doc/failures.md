# fujclamp design failures

Each entry is a failure met while designing, with its cause and the fix.
Figures come from the schematic at the corner named. Those not made by a
bench or a make target come from DC runs of single devices outside CI, as
said in the entry.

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
source node. Gear with the default reltol (1e-3) runs through in about 7 s
and is the option of every bench now.
