# second_peak, 1.2 V clamp, attempt 1: a hold sense that lags the rail

The 1.2 V clamp with its absolute trip, its single release and its first
stage held off during the reset reads 3.69, 3.22 and 4.38 V at tt, slow
and fast (`signoff run signoff/fujclamp_lv.toml --only spec`, schematic). The
discharges at and 50 ns after the release are clamped (1.80 to 2.31 V);
the one 200 ns before the release meets a hold that runs out during it.
In this attempt the hold sense's weak P took its source from the rail
behind 50 kOhm of rhigh and 0.76 pF of cap_cmim (copies of the signoff
decks with the hold changed, schematic).

| Second discharge | tt (V) | slow (V) | fast (V) |
|------------------|--------|----------|----------|
| 200 ns before the release | 1.79 | 1.79 | 4.37 |
| worst of the three | 2.23 | 1.91 | 4.37 |

At tt and slow the hold now outlasts the discharge. At the fast corner the
hold lasts 0.72 us, H is within a few per cent of the sense's trip
200 ns before the release, and the hold runs out during the discharge
whatever the sense does. Not kept.
