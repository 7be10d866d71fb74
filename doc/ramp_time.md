# Minimum supply ramp time

The ramp_fast bench ramps the supply from 0 to 3.6 V. A ramp passes when switch_peak_ua is at most 10 uA, the limit of row ramp_20us. The ramp time is set through `--at ramp` of `signoff sim signoff/fujclamp.toml ramp_fast` on the extracted cells, and searched by geometric bisection between 0.1 and 20 us, with 8 steps after the two ends. The runs of `make ramp-time` are in build/sweeps/ramp_time.

The fastest passing ramp at each corner is listed below.

| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |
|--------|---------------------------|---------------------------|--------|
| tt | 7.254 | 7.106 | found |
| slow | 8.56 | 8.385 | found |
| fast | 6.407 | 6.276 | found |

Every ramp tried is listed below, in the order tried.

| Corner | Step | Ramp (us) | switch_peak_ua | Result | Run |
|--------|------|-----------|----------------|--------|-----|
| tt | 1 | 20 | 0.49267 | pass | build/sweeps/ramp_time/tt/01/spec/ramp_fast/tt_ramp_20000n |
| tt | 2 | 0.1 | 4.006e+05 | fail | build/sweeps/ramp_time/tt/02/spec/ramp_fast/tt_ramp_100n |
| tt | 3 | 1.414 | 1.9677e+05 | fail | build/sweeps/ramp_time/tt/03/spec/ramp_fast/tt_ramp_1414n |
| tt | 4 | 5.318 | 36457 | fail | build/sweeps/ramp_time/tt/04/spec/ramp_fast/tt_ramp_5318n |
| tt | 5 | 10.313 | 0.40021 | pass | build/sweeps/ramp_time/tt/05/spec/ramp_fast/tt_ramp_10313n |
| tt | 6 | 7.406 | 4.0638 | pass | build/sweeps/ramp_time/tt/06/spec/ramp_fast/tt_ramp_7406n |
| tt | 7 | 6.276 | 7945.4 | fail | build/sweeps/ramp_time/tt/07/spec/ramp_fast/tt_ramp_6276n |
| tt | 8 | 6.818 | 5788.4 | fail | build/sweeps/ramp_time/tt/08/spec/ramp_fast/tt_ramp_6818n |
| tt | 9 | 7.106 | 2024.6 | fail | build/sweeps/ramp_time/tt/09/spec/ramp_fast/tt_ramp_7106n |
| tt | 10 | 7.254 | 8.7055 | pass | build/sweeps/ramp_time/tt/10/spec/ramp_fast/tt_ramp_7254n |
| slow | 1 | 20 | 0.59855 | pass | build/sweeps/ramp_time/slow/01/spec/ramp_fast/slow_ramp_20000n |
| slow | 2 | 0.1 | 4.5664e+05 | fail | build/sweeps/ramp_time/slow/02/spec/ramp_fast/slow_ramp_100n |
| slow | 3 | 1.414 | 4.3667e+05 | fail | build/sweeps/ramp_time/slow/03/spec/ramp_fast/slow_ramp_1414n |
| slow | 4 | 5.318 | 60500 | fail | build/sweeps/ramp_time/slow/04/spec/ramp_fast/slow_ramp_5318n |
| slow | 5 | 10.313 | 0.07012 | pass | build/sweeps/ramp_time/slow/05/spec/ramp_fast/slow_ramp_10313n |
| slow | 6 | 7.406 | 11954 | fail | build/sweeps/ramp_time/slow/06/spec/ramp_fast/slow_ramp_7406n |
| slow | 7 | 8.739 | 1.1209 | pass | build/sweeps/ramp_time/slow/07/spec/ramp_fast/slow_ramp_8739n |
| slow | 8 | 8.045 | 8752.6 | fail | build/sweeps/ramp_time/slow/08/spec/ramp_fast/slow_ramp_8045n |
| slow | 9 | 8.385 | 12.37 | fail | build/sweeps/ramp_time/slow/09/spec/ramp_fast/slow_ramp_8385n |
| slow | 10 | 8.56 | 4.2208 | pass | build/sweeps/ramp_time/slow/10/spec/ramp_fast/slow_ramp_8560n |
| fast | 1 | 20 | 0.25805 | pass | build/sweeps/ramp_time/fast/01/spec/ramp_fast/fast_ramp_20000n |
| fast | 2 | 0.1 | 3.5856e+05 | fail | build/sweeps/ramp_time/fast/02/spec/ramp_fast/fast_ramp_100n |
| fast | 3 | 1.414 | 1.0059e+05 | fail | build/sweeps/ramp_time/fast/03/spec/ramp_fast/fast_ramp_1414n |
| fast | 4 | 5.318 | 5049.4 | fail | build/sweeps/ramp_time/fast/04/spec/ramp_fast/fast_ramp_5318n |
| fast | 5 | 10.313 | 0.59763 | pass | build/sweeps/ramp_time/fast/05/spec/ramp_fast/fast_ramp_10313n |
| fast | 6 | 7.406 | 1.057 | pass | build/sweeps/ramp_time/fast/06/spec/ramp_fast/fast_ramp_7406n |
| fast | 7 | 6.276 | 243.73 | fail | build/sweeps/ramp_time/fast/07/spec/ramp_fast/fast_ramp_6276n |
| fast | 8 | 6.818 | 2.1663 | pass | build/sweeps/ramp_time/fast/08/spec/ramp_fast/fast_ramp_6818n |
| fast | 9 | 6.541 | 3.3339 | pass | build/sweeps/ramp_time/fast/09/spec/ramp_fast/fast_ramp_6541n |
| fast | 10 | 6.407 | 5.9612 | pass | build/sweeps/ramp_time/fast/10/spec/ramp_fast/fast_ramp_6407n |
