# Minimum supply ramp time of fujclamp

The ramp_fast bench ramps the supply from 0 to 3.6 V. A ramp passes when switch_peak_ua is at most 10 uA, the limit of row ramp_20us. The ramp time is set through `--at ramp` of `signoff sim signoff/fujclamp.toml ramp_fast` on the extracted cells, and searched by geometric bisection between 0.1 and 20 us, with 8 steps after the two ends. This page is written by scripts/ramp_time.py from sweeps/ramp_time.toml, and the runs of `make ramp-time` are in build/sweeps/ramp_time.

The fastest passing ramp at each corner is listed below.

| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |
|--------|---------------------------|---------------------------|--------|
| tt | 12.425 | 12.17 | found |
| slow | 13.498 | 13.221 | found |
| fast | 14.068 | 13.78 | found |

Every ramp tried is listed below, in the order tried.

| Corner | Step | Ramp (us) | switch_peak_ua | Result | Run |
|--------|------|-----------|----------------|--------|-----|
| tt | 1 | 20 | 0.47868 | pass | build/sweeps/ramp_time/tt/01/spec/ramp_fast/tt_ramp_20000n |
| tt | 2 | 0.1 | 4.0034e+05 | fail | build/sweeps/ramp_time/tt/02/spec/ramp_fast/tt_ramp_100n |
| tt | 3 | 1.414 | 2.8598e+05 | fail | build/sweeps/ramp_time/tt/03/spec/ramp_fast/tt_ramp_1414n |
| tt | 4 | 5.318 | 46484 | fail | build/sweeps/ramp_time/tt/04/spec/ramp_fast/tt_ramp_5318n |
| tt | 5 | 10.313 | 6340.2 | fail | build/sweeps/ramp_time/tt/05/spec/ramp_fast/tt_ramp_10313n |
| tt | 6 | 14.362 | 1.3635 | pass | build/sweeps/ramp_time/tt/06/spec/ramp_fast/tt_ramp_14362n |
| tt | 7 | 12.17 | 28.086 | fail | build/sweeps/ramp_time/tt/07/spec/ramp_fast/tt_ramp_12170n |
| tt | 8 | 13.221 | 2.9782 | pass | build/sweeps/ramp_time/tt/08/spec/ramp_fast/tt_ramp_13221n |
| tt | 9 | 12.685 | 4.8383 | pass | build/sweeps/ramp_time/tt/09/spec/ramp_fast/tt_ramp_12685n |
| tt | 10 | 12.425 | 6.5586 | pass | build/sweeps/ramp_time/tt/10/spec/ramp_fast/tt_ramp_12425n |
| slow | 1 | 20 | 0.61469 | pass | build/sweeps/ramp_time/slow/01/spec/ramp_fast/slow_ramp_20000n |
| slow | 2 | 0.1 | 4.5941e+05 | fail | build/sweeps/ramp_time/slow/02/spec/ramp_fast/slow_ramp_100n |
| slow | 3 | 1.414 | 4.5941e+05 | fail | build/sweeps/ramp_time/slow/03/spec/ramp_fast/slow_ramp_1414n |
| slow | 4 | 5.318 | 72284 | fail | build/sweeps/ramp_time/slow/04/spec/ramp_fast/slow_ramp_5318n |
| slow | 5 | 10.313 | 12071 | fail | build/sweeps/ramp_time/slow/05/spec/ramp_fast/slow_ramp_10313n |
| slow | 6 | 14.362 | 2.8706 | pass | build/sweeps/ramp_time/slow/06/spec/ramp_fast/slow_ramp_14362n |
| slow | 7 | 12.17 | 7728.7 | fail | build/sweeps/ramp_time/slow/07/spec/ramp_fast/slow_ramp_12170n |
| slow | 8 | 13.221 | 31.578 | fail | build/sweeps/ramp_time/slow/08/spec/ramp_fast/slow_ramp_13221n |
| slow | 9 | 13.78 | 5.6776 | pass | build/sweeps/ramp_time/slow/09/spec/ramp_fast/slow_ramp_13780n |
| slow | 10 | 13.498 | 8.1704 | pass | build/sweeps/ramp_time/slow/10/spec/ramp_fast/slow_ramp_13498n |
| fast | 1 | 20 | 0.68177 | pass | build/sweeps/ramp_time/fast/01/spec/ramp_fast/fast_ramp_20000n |
| fast | 2 | 0.1 | 3.5736e+05 | fail | build/sweeps/ramp_time/fast/02/spec/ramp_fast/fast_ramp_100n |
| fast | 3 | 1.414 | 1.6252e+05 | fail | build/sweeps/ramp_time/fast/03/spec/ramp_fast/fast_ramp_1414n |
| fast | 4 | 5.318 | 31119 | fail | build/sweeps/ramp_time/fast/04/spec/ramp_fast/fast_ramp_5318n |
| fast | 5 | 10.313 | 4173.9 | fail | build/sweeps/ramp_time/fast/05/spec/ramp_fast/fast_ramp_10313n |
| fast | 6 | 14.362 | 3.7276 | pass | build/sweeps/ramp_time/fast/06/spec/ramp_fast/fast_ramp_14362n |
| fast | 7 | 12.17 | 2614 | fail | build/sweeps/ramp_time/fast/07/spec/ramp_fast/fast_ramp_12170n |
| fast | 8 | 13.221 | 853.03 | fail | build/sweeps/ramp_time/fast/08/spec/ramp_fast/fast_ramp_13221n |
| fast | 9 | 13.78 | 32.084 | fail | build/sweeps/ramp_time/fast/09/spec/ramp_fast/fast_ramp_13780n |
| fast | 10 | 14.068 | 7.5989 | pass | build/sweeps/ramp_time/fast/10/spec/ramp_fast/fast_ramp_14068n |
