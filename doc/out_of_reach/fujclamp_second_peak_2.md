# second_peak, 3.3 V clamp, attempt 2: the hold set again on a discharge

With a shorter reset (150 to 250 kOhm), two P devices in series set the hold
again while HB is low: one from the rail with its gate on a copy of the
rail behind rhigh and cap_cmim (20 to 40 ns), the other gated by HB, both
into the set node that feeds H through the threshold drop. The runs were
copies of the signoff decks with the folded hold changed (extracted cells),
with 10 to 80 um devices and 150 to 450 kOhm.

| Variant | tt (V) | slow (V) | fast (V) |
|---------|--------|----------|----------|
| 10 um, 150 kOhm, with a 750 kOhm reset | 10.65 | no figure | 7.98 |
| 10 um, 150 kOhm | 6.98 | 6.95 | 5.81 |
| 40 um, 300 kOhm | 5.17 | 6.60 | 5.39 |
| 80 um, 300 kOhm (slow only) | | 6.45 | |

Held by the on clamp, the rail rises only about 1.2 V from its held level
in the 8 ns before the hold fails at the slow corner, against a PMOS
threshold near 0.9 V there, so the set comes late. The variant that met
6.5 V at the slow corner also set the hold again during the first
discharge and stretched the slow hold from 2.3 to 3.1 us, past the
overshoot_release window. Not kept.
