# Minimum supply ramp time of fujclamp

The ramp_fast bench ramps the supply from 0 to 3.6 V. A ramp passes when switch_peak_ua is at most 10 uA, the limit of row ramp_20us. The ramp time is set through `--at ramp` of `signoff sim signoff/fujclamp.toml ramp_fast` on the extracted cells, and searched by geometric bisection between 0.1 and 20 us, with 8 steps after the two ends. This page is written by scripts/ramp_time.py from sweeps/ramp_time.toml, and the runs of `make ramp-time` are in build/sweeps/ramp_time.

The fastest passing ramp at each corner is listed below.

| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |
|--------|---------------------------|---------------------------|--------|
| tt | 5.429 | 5.318 | found |
| slow | 6.678 | 6.541 | found |
| fast | 6.147 | 6.021 | found |

Every ramp tried is listed below, in the order tried.

| Corner | Step | Ramp (us) | switch_peak_ua | Result | Run |
|--------|------|-----------|----------------|--------|-----|
| tt | 1 | 20 | 0.42159 | pass | build/sweeps/ramp_time/tt/01/spec/ramp_fast/tt_ramp_20000n |
| tt | 2 | 0.1 | 4.0031e+05 | fail | build/sweeps/ramp_time/tt/02/spec/ramp_fast/tt_ramp_100n |
| tt | 3 | 1.414 | 2.1946e+05 | fail | build/sweeps/ramp_time/tt/03/spec/ramp_fast/tt_ramp_1414n |
| tt | 4 | 5.318 | 46970 | fail | build/sweeps/ramp_time/tt/04/spec/ramp_fast/tt_ramp_5318n |
| tt | 5 | 10.313 | 0.6965 | pass | build/sweeps/ramp_time/tt/05/spec/ramp_fast/tt_ramp_10313n |
| tt | 6 | 7.406 | 0.81328 | pass | build/sweeps/ramp_time/tt/06/spec/ramp_fast/tt_ramp_7406n |
| tt | 7 | 6.276 | 0.90961 | pass | build/sweeps/ramp_time/tt/07/spec/ramp_fast/tt_ramp_6276n |
| tt | 8 | 5.777 | 0.78075 | pass | build/sweeps/ramp_time/tt/08/spec/ramp_fast/tt_ramp_5777n |
| tt | 9 | 5.543 | 0.73069 | pass | build/sweeps/ramp_time/tt/09/spec/ramp_fast/tt_ramp_5543n |
| tt | 10 | 5.429 | 0.73998 | pass | build/sweeps/ramp_time/tt/10/spec/ramp_fast/tt_ramp_5429n |
| slow | 1 | 20 | 0.74864 | pass | build/sweeps/ramp_time/slow/01/spec/ramp_fast/slow_ramp_20000n |
| slow | 2 | 0.1 | 4.5938e+05 | fail | build/sweeps/ramp_time/slow/02/spec/ramp_fast/slow_ramp_100n |
| slow | 3 | 1.414 | 3.347e+05 | fail | build/sweeps/ramp_time/slow/03/spec/ramp_fast/slow_ramp_1414n |
| slow | 4 | 5.318 | 67763 | fail | build/sweeps/ramp_time/slow/04/spec/ramp_fast/slow_ramp_5318n |
| slow | 5 | 10.313 | 1.1815 | pass | build/sweeps/ramp_time/slow/05/spec/ramp_fast/slow_ramp_10313n |
| slow | 6 | 7.406 | 1.3207 | pass | build/sweeps/ramp_time/slow/06/spec/ramp_fast/slow_ramp_7406n |
| slow | 7 | 6.276 | 65483 | fail | build/sweeps/ramp_time/slow/07/spec/ramp_fast/slow_ramp_6276n |
| slow | 8 | 6.818 | 1.405 | pass | build/sweeps/ramp_time/slow/08/spec/ramp_fast/slow_ramp_6818n |
| slow | 9 | 6.541 | 1.2872e+05 | fail | build/sweeps/ramp_time/slow/09/spec/ramp_fast/slow_ramp_6541n |
| slow | 10 | 6.678 | 1.2796 | pass | build/sweeps/ramp_time/slow/10/spec/ramp_fast/slow_ramp_6678n |
| fast | 1 | 20 | 0.3076 | pass | build/sweeps/ramp_time/fast/01/spec/ramp_fast/fast_ramp_20000n |
| fast | 2 | 0.1 | 3.5735e+05 | fail | build/sweeps/ramp_time/fast/02/spec/ramp_fast/fast_ramp_100n |
| fast | 3 | 1.414 | 3.5735e+05 | fail | build/sweeps/ramp_time/fast/03/spec/ramp_fast/fast_ramp_1414n |
| fast | 4 | 5.318 | 4932.9 | fail | build/sweeps/ramp_time/fast/04/spec/ramp_fast/fast_ramp_5318n |
| fast | 5 | 10.313 | 0.61837 | pass | build/sweeps/ramp_time/fast/05/spec/ramp_fast/fast_ramp_10313n |
| fast | 6 | 7.406 | 1.1083 | pass | build/sweeps/ramp_time/fast/06/spec/ramp_fast/fast_ramp_7406n |
| fast | 7 | 6.276 | 4.5225 | pass | build/sweeps/ramp_time/fast/07/spec/ramp_fast/fast_ramp_6276n |
| fast | 8 | 5.777 | 2932 | fail | build/sweeps/ramp_time/fast/08/spec/ramp_fast/fast_ramp_5777n |
| fast | 9 | 6.021 | 381.12 | fail | build/sweeps/ramp_time/fast/09/spec/ramp_fast/fast_ramp_6021n |
| fast | 10 | 6.147 | 6.7806 | pass | build/sweeps/ramp_time/fast/10/spec/ramp_fast/fast_ramp_6147n |
