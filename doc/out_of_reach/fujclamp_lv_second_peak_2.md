# second_peak, 1.2 V clamp, attempt 2: a longer lag on the hold sense

As attempt 1, with the sense's source behind 150 kOhm and 1.0 pF (copies
of the signoff decks with the hold changed, schematic).

| Second discharge | tt (V) | slow (V) | fast (V) |
|------------------|--------|----------|----------|
| 200 ns before the release | 1.79 | 1.79 | 4.09 |
| worst of the three | 2.26 | 1.89 | 4.09 |

The fast corner's hold still runs out during the discharge. Not kept.
