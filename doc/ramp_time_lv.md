# Minimum supply ramp time of fujclamp_lv

The ramp_fast bench ramps the supply from 0 to 1.32 V. A ramp passes when switch_peak_ua is at most 10 uA, the limit of row ramp_20us. The ramp time is set through `--at ramp` of `signoff sim signoff/fujclamp_lv.toml ramp_fast` on the schematic, and searched by geometric bisection between 0.1 and 20 us, with 8 steps after the two ends. This page is written by scripts/ramp_time.py from sweeps/ramp_time_lv.toml, and the runs of `make ramp-time` are in build/sweeps/ramp_time_lv.

The fastest passing ramp at each corner is listed below.

| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |
|--------|---------------------------|---------------------------|--------|
| tt | 3.443 | 3.373 | found |
| slow | 3.17 | 3.105 | found |
| fast | 6.407 | 6.276 | found |

Every ramp tried is listed below, in the order tried.

| Corner | Step | Ramp (us) | switch_peak_ua | Result | Run |
|--------|------|-----------|----------------|--------|-----|
| tt | 1 | 20 | 0.14425 | pass | build/sweeps/ramp_time_lv/tt/01/spec/ramp_fast/tt_ramp_20000n |
| tt | 2 | 0.1 | 2.2527e+05 | fail | build/sweeps/ramp_time_lv/tt/02/spec/ramp_fast/tt_ramp_100n |
| tt | 3 | 1.414 | 1.4815e+05 | fail | build/sweeps/ramp_time_lv/tt/03/spec/ramp_fast/tt_ramp_1414n |
| tt | 4 | 5.318 | 1.179 | pass | build/sweeps/ramp_time_lv/tt/04/spec/ramp_fast/tt_ramp_5318n |
| tt | 5 | 2.742 | 70817 | fail | build/sweeps/ramp_time_lv/tt/05/spec/ramp_fast/tt_ramp_2742n |
| tt | 6 | 3.819 | 2.7533 | pass | build/sweeps/ramp_time_lv/tt/06/spec/ramp_fast/tt_ramp_3819n |
| tt | 7 | 3.236 | 117.91 | fail | build/sweeps/ramp_time_lv/tt/07/spec/ramp_fast/tt_ramp_3236n |
| tt | 8 | 3.515 | 4.5669 | pass | build/sweeps/ramp_time_lv/tt/08/spec/ramp_fast/tt_ramp_3515n |
| tt | 9 | 3.373 | 12.154 | fail | build/sweeps/ramp_time_lv/tt/09/spec/ramp_fast/tt_ramp_3373n |
| tt | 10 | 3.443 | 6.3308 | pass | build/sweeps/ramp_time_lv/tt/10/spec/ramp_fast/tt_ramp_3443n |
| slow | 1 | 20 | 0.7945 | pass | build/sweeps/ramp_time_lv/slow/01/spec/ramp_fast/slow_ramp_20000n |
| slow | 2 | 0.1 | 2.0968e+05 | fail | build/sweeps/ramp_time_lv/slow/02/spec/ramp_fast/slow_ramp_100n |
| slow | 3 | 1.414 | 2.0966e+05 | fail | build/sweeps/ramp_time_lv/slow/03/spec/ramp_fast/slow_ramp_1414n |
| slow | 4 | 5.318 | 2.2125 | pass | build/sweeps/ramp_time_lv/slow/04/spec/ramp_fast/slow_ramp_5318n |
| slow | 5 | 2.742 | 1.7303e+05 | fail | build/sweeps/ramp_time_lv/slow/05/spec/ramp_fast/slow_ramp_2742n |
| slow | 6 | 3.819 | 2.1018 | pass | build/sweeps/ramp_time_lv/slow/06/spec/ramp_fast/slow_ramp_3819n |
| slow | 7 | 3.236 | 5.3698 | pass | build/sweeps/ramp_time_lv/slow/07/spec/ramp_fast/slow_ramp_3236n |
| slow | 8 | 2.979 | 1.7521e+05 | fail | build/sweeps/ramp_time_lv/slow/08/spec/ramp_fast/slow_ramp_2979n |
| slow | 9 | 3.105 | 12.332 | fail | build/sweeps/ramp_time_lv/slow/09/spec/ramp_fast/slow_ramp_3105n |
| slow | 10 | 3.17 | 7.7345 | pass | build/sweeps/ramp_time_lv/slow/10/spec/ramp_fast/slow_ramp_3170n |
| fast | 1 | 20 | 2.7035 | pass | build/sweeps/ramp_time_lv/fast/01/spec/ramp_fast/fast_ramp_20000n |
| fast | 2 | 0.1 | 2.4248e+05 | fail | build/sweeps/ramp_time_lv/fast/02/spec/ramp_fast/fast_ramp_100n |
| fast | 3 | 1.414 | 73398 | fail | build/sweeps/ramp_time_lv/fast/03/spec/ramp_fast/fast_ramp_1414n |
| fast | 4 | 5.318 | 21.629 | fail | build/sweeps/ramp_time_lv/fast/04/spec/ramp_fast/fast_ramp_5318n |
| fast | 5 | 10.313 | 3.9264 | pass | build/sweeps/ramp_time_lv/fast/05/spec/ramp_fast/fast_ramp_10313n |
| fast | 6 | 7.406 | 6.5155 | pass | build/sweeps/ramp_time_lv/fast/06/spec/ramp_fast/fast_ramp_7406n |
| fast | 7 | 6.276 | 10.042 | fail | build/sweeps/ramp_time_lv/fast/07/spec/ramp_fast/fast_ramp_6276n |
| fast | 8 | 6.818 | 7.8503 | pass | build/sweeps/ramp_time_lv/fast/08/spec/ramp_fast/fast_ramp_6818n |
| fast | 9 | 6.541 | 8.7434 | pass | build/sweeps/ramp_time_lv/fast/09/spec/ramp_fast/fast_ramp_6541n |
| fast | 10 | 6.407 | 9.3707 | pass | build/sweeps/ramp_time_lv/fast/10/spec/ramp_fast/fast_ramp_6407n |
