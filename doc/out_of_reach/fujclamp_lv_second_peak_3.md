# second_peak, 1.2 V clamp, attempt 3: the longest lag tried

As attempt 1, with the sense's source behind 300 kOhm and 0.76 pF (copies
of the signoff decks with the hold changed, schematic).

| Second discharge | tt (V) | slow (V) | fast (V) |
|------------------|--------|----------|----------|
| 200 ns before the release | 1.79 | 1.79 | 3.90 |
| worst of the three | 2.26 | 1.86 | 3.90 |

A longer lag helps little: at the fast corner the hold's own timer runs
out during the discharge, and it also moved the first release from 0.72
to 0.81 us. The hold would have to restart on a second discharge, which
needs a sense of the rail against its level before the event. Not kept.
