# second_peak, 3.3 V clamp, attempt 1: a shorter detector reset

The detector reset's resistor went from 750 to 150 kOhm, so the reset lets
X go 7 to 16 ns after the release instead of 120 to 280 ns. The change was
first run on copies of the signoff decks with the folded detector changed
(extracted cells), then drawn and kept, and the figures below come from
`signoff run signoff/fujclamp.toml --only spec` of 2026-12-25 (extracted).

| Second discharge | tt (V) | slow (V) | fast (V) |
|------------------|--------|----------|----------|
| 200 ns before the release | 6.98 | 6.82 | 6.84 |
| at the release | 4.47 | 4.49 | 4.40 |
| 50 ns after the release | 5.14 | 4.90 | 5.41 |
| before the change, worst moment (50 ns after) | 10.66 | 10.35 | 10.63 |

The discharges at and after the release are now clamped as the first one.
The one 200 ns before the release still meets a hold that runs out during
it: the discharge lifts the rail, the hold sense's weak P lifts its trip
past H, and the switch lets go with about 0.5 A still flowing. Every other
row of the configuration stayed met.
