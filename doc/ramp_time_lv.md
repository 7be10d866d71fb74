# Minimum supply ramp time of fujclamp_lv

The ramp_fast bench ramps the supply from 0 to 1.32 V. A ramp passes when switch_peak_ua is at most 10 uA, the limit of row ramp_20us. The ramp time is set through `--at ramp` of `signoff sim signoff/fujclamp_lv.toml ramp_fast` on the schematic, and searched by geometric bisection between 0.1 and 20 us, with 8 steps after the two ends. This page is written by scripts/ramp_time.py from sweeps/ramp_time_lv.toml, and the runs of `make ramp-time` are in build/sweeps/ramp_time_lv.

The fastest passing ramp at each corner is listed below.

| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |
|--------|---------------------------|---------------------------|--------|
| tt | 2.979 | 2.918 | found |
| slow | 3.105 | 3.041 | found |
| fast | 2.799 | 2.742 | found |

Every ramp tried is listed below, in the order tried.

| Corner | Step | Ramp (us) | switch_peak_ua | Result | Run |
|--------|------|-----------|----------------|--------|-----|
| tt | 1 | 20 | 0.11837 | pass | build/sweeps/ramp_time_lv/tt/01/spec/ramp_fast/tt_ramp_20000n |
| tt | 2 | 0.1 | 2.2527e+05 | fail | build/sweeps/ramp_time_lv/tt/02/spec/ramp_fast/tt_ramp_100n |
| tt | 3 | 1.414 | 1.1458e+05 | fail | build/sweeps/ramp_time_lv/tt/03/spec/ramp_fast/tt_ramp_1414n |
| tt | 4 | 5.318 | 0.97361 | pass | build/sweeps/ramp_time_lv/tt/04/spec/ramp_fast/tt_ramp_5318n |
| tt | 5 | 2.742 | 65680 | fail | build/sweeps/ramp_time_lv/tt/05/spec/ramp_fast/tt_ramp_2742n |
| tt | 6 | 3.819 | 2.0093 | pass | build/sweeps/ramp_time_lv/tt/06/spec/ramp_fast/tt_ramp_3819n |
| tt | 7 | 3.236 | 3.9293 | pass | build/sweeps/ramp_time_lv/tt/07/spec/ramp_fast/tt_ramp_3236n |
| tt | 8 | 2.979 | 8.1919 | pass | build/sweeps/ramp_time_lv/tt/08/spec/ramp_fast/tt_ramp_2979n |
| tt | 9 | 2.858 | 60056 | fail | build/sweeps/ramp_time_lv/tt/09/spec/ramp_fast/tt_ramp_2858n |
| tt | 10 | 2.918 | 17.608 | fail | build/sweeps/ramp_time_lv/tt/10/spec/ramp_fast/tt_ramp_2918n |
| slow | 1 | 20 | 0.54373 | pass | build/sweeps/ramp_time_lv/slow/01/spec/ramp_fast/slow_ramp_20000n |
| slow | 2 | 0.1 | 2.0967e+05 | fail | build/sweeps/ramp_time_lv/slow/02/spec/ramp_fast/slow_ramp_100n |
| slow | 3 | 1.414 | 2.0966e+05 | fail | build/sweeps/ramp_time_lv/slow/03/spec/ramp_fast/slow_ramp_1414n |
| slow | 4 | 5.318 | 3.2297 | pass | build/sweeps/ramp_time_lv/slow/04/spec/ramp_fast/slow_ramp_5318n |
| slow | 5 | 2.742 | 1.6546e+05 | fail | build/sweeps/ramp_time_lv/slow/05/spec/ramp_fast/slow_ramp_2742n |
| slow | 6 | 3.819 | 3.1153 | pass | build/sweeps/ramp_time_lv/slow/06/spec/ramp_fast/slow_ramp_3819n |
| slow | 7 | 3.236 | 4.5955 | pass | build/sweeps/ramp_time_lv/slow/07/spec/ramp_fast/slow_ramp_3236n |
| slow | 8 | 2.979 | 63.775 | fail | build/sweeps/ramp_time_lv/slow/08/spec/ramp_fast/slow_ramp_2979n |
| slow | 9 | 3.105 | 7.4356 | pass | build/sweeps/ramp_time_lv/slow/09/spec/ramp_fast/slow_ramp_3105n |
| slow | 10 | 3.041 | 11.159 | fail | build/sweeps/ramp_time_lv/slow/10/spec/ramp_fast/slow_ramp_3041n |
| fast | 1 | 20 | 2.7035 | pass | build/sweeps/ramp_time_lv/fast/01/spec/ramp_fast/fast_ramp_20000n |
| fast | 2 | 0.1 | 2.4248e+05 | fail | build/sweeps/ramp_time_lv/fast/02/spec/ramp_fast/fast_ramp_100n |
| fast | 3 | 1.414 | 57436 | fail | build/sweeps/ramp_time_lv/fast/03/spec/ramp_fast/fast_ramp_1414n |
| fast | 4 | 5.318 | 2.7035 | pass | build/sweeps/ramp_time_lv/fast/04/spec/ramp_fast/fast_ramp_5318n |
| fast | 5 | 2.742 | 11.536 | fail | build/sweeps/ramp_time_lv/fast/05/spec/ramp_fast/fast_ramp_2742n |
| fast | 6 | 3.819 | 3.0269 | pass | build/sweeps/ramp_time_lv/fast/06/spec/ramp_fast/fast_ramp_3819n |
| fast | 7 | 3.236 | 4.2037 | pass | build/sweeps/ramp_time_lv/fast/07/spec/ramp_fast/fast_ramp_3236n |
| fast | 8 | 2.979 | 5.8021 | pass | build/sweeps/ramp_time_lv/fast/08/spec/ramp_fast/fast_ramp_2979n |
| fast | 9 | 2.858 | 7.6346 | pass | build/sweeps/ramp_time_lv/fast/09/spec/ramp_fast/fast_ramp_2858n |
| fast | 10 | 2.799 | 8.9533 | pass | build/sweeps/ramp_time_lv/fast/10/spec/ramp_fast/fast_ramp_2799n |
