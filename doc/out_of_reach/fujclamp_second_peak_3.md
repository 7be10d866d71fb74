# second_peak, 3.3 V clamp, attempt 3: a hold sense that lags the rail

With a shorter reset (150 to 250 kOhm), the hold sense's weak P took its
source from the rail behind rhigh and cap_cmim, so that a discharge late
in the hold does not lift the sense's trip past H. The runs were copies of
the signoff decks with the folded hold changed (extracted cells).

| Variant | tt (V) | slow (V) | fast (V) | 2 us overshoot, firings |
|---------|--------|----------|----------|-------------------------|
| 300 kOhm, 0.13 pF | 6.52 | 5.75 | 6.80 | 2 to 3 |
| 50 kOhm, 0.76 pF | 5.70 | 5.67 | 5.65 | 2 to 3 |
| the same, with HL's P also behind it | 5.91 | 7.51 | 6.50 | 1 |

The sense met 6.5 V at every corner, but on release into the 2 us
overshoot HB lagged the rail's jump to 8 V, HL rose again and the clamp
fired two or three times (overshoot_long_firings). With HL's P behind the
same node the release was single, and the slow corner lost the discharge
200 ns before the release again. 300 kOhm also starved the sense and
stretched the hold by a quarter, past the overshoot_release window at the
slow corner. Not kept.
