# Minimum supply ramp time

The ramp_fast bench ramps the supply from 0 to 3.6 V. A ramp passes when switch_peak_ua is at most 10 uA, the limit of row ramp_20us. The ramp time is set through `--at ramp` of `signoff sim signoff/fujclamp.toml ramp_fast` on the extracted cells, and searched by geometric bisection between 0.1 and 20 us, with 8 steps after the two ends. The runs of `make ramp-time` are in build/sweeps/ramp_time.

The fastest passing ramp at each corner is listed below.

| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |
|--------|---------------------------|---------------------------|--------|
| tt | 7.561 | 7.406 | found |
| slow | 8.922 | 8.739 | found |
| fast | 6.678 | 6.541 | found |

Every ramp tried is listed below, in the order tried.

| Corner | Step | Ramp (us) | switch_peak_ua | Result | Run |
|--------|------|-----------|----------------|--------|-----|
| tt | 1 | 20 | 0.64768 | pass | build/sweeps/ramp_time/tt/01/spec/ramp_fast/tt_ramp_20000n |
| tt | 2 | 0.1 | 4.0034e+05 | fail | build/sweeps/ramp_time/tt/02/spec/ramp_fast/tt_ramp_100n |
| tt | 3 | 1.414 | 2.0363e+05 | fail | build/sweeps/ramp_time/tt/03/spec/ramp_fast/tt_ramp_1414n |
| tt | 4 | 5.318 | 39289 | fail | build/sweeps/ramp_time/tt/04/spec/ramp_fast/tt_ramp_5318n |
| tt | 5 | 10.313 | 1.0219 | pass | build/sweeps/ramp_time/tt/05/spec/ramp_fast/tt_ramp_10313n |
| tt | 6 | 7.406 | 15.219 | fail | build/sweeps/ramp_time/tt/06/spec/ramp_fast/tt_ramp_7406n |
| tt | 7 | 8.739 | 1.4754 | pass | build/sweeps/ramp_time/tt/07/spec/ramp_fast/tt_ramp_8739n |
| tt | 8 | 8.045 | 2.7018 | pass | build/sweeps/ramp_time/tt/08/spec/ramp_fast/tt_ramp_8045n |
| tt | 9 | 7.719 | 5.2145 | pass | build/sweeps/ramp_time/tt/09/spec/ramp_fast/tt_ramp_7719n |
| tt | 10 | 7.561 | 8.731 | pass | build/sweeps/ramp_time/tt/10/spec/ramp_fast/tt_ramp_7561n |
| slow | 1 | 20 | 1.0542 | pass | build/sweeps/ramp_time/slow/01/spec/ramp_fast/slow_ramp_20000n |
| slow | 2 | 0.1 | 4.5942e+05 | fail | build/sweeps/ramp_time/slow/02/spec/ramp_fast/slow_ramp_100n |
| slow | 3 | 1.414 | 4.5942e+05 | fail | build/sweeps/ramp_time/slow/03/spec/ramp_fast/slow_ramp_1414n |
| slow | 4 | 5.318 | 61925 | fail | build/sweeps/ramp_time/slow/04/spec/ramp_fast/slow_ramp_5318n |
| slow | 5 | 10.313 | 1.6438 | pass | build/sweeps/ramp_time/slow/05/spec/ramp_fast/slow_ramp_10313n |
| slow | 6 | 7.406 | 11851 | fail | build/sweeps/ramp_time/slow/06/spec/ramp_fast/slow_ramp_7406n |
| slow | 7 | 8.739 | 13.316 | fail | build/sweeps/ramp_time/slow/07/spec/ramp_fast/slow_ramp_8739n |
| slow | 8 | 9.493 | 2.5971 | pass | build/sweeps/ramp_time/slow/08/spec/ramp_fast/slow_ramp_9493n |
| slow | 9 | 9.108 | 3.9918 | pass | build/sweeps/ramp_time/slow/09/spec/ramp_fast/slow_ramp_9108n |
| slow | 10 | 8.922 | 6.8087 | pass | build/sweeps/ramp_time/slow/10/spec/ramp_fast/slow_ramp_8922n |
| fast | 1 | 20 | 0.26838 | pass | build/sweeps/ramp_time/fast/01/spec/ramp_fast/fast_ramp_20000n |
| fast | 2 | 0.1 | 3.5738e+05 | fail | build/sweeps/ramp_time/fast/02/spec/ramp_fast/fast_ramp_100n |
| fast | 3 | 1.414 | 1.0193e+05 | fail | build/sweeps/ramp_time/fast/03/spec/ramp_fast/fast_ramp_1414n |
| fast | 4 | 5.318 | 4971.8 | fail | build/sweeps/ramp_time/fast/04/spec/ramp_fast/fast_ramp_5318n |
| fast | 5 | 10.313 | 0.76531 | pass | build/sweeps/ramp_time/fast/05/spec/ramp_fast/fast_ramp_10313n |
| fast | 6 | 7.406 | 2.0163 | pass | build/sweeps/ramp_time/fast/06/spec/ramp_fast/fast_ramp_7406n |
| fast | 7 | 6.276 | 2606.7 | fail | build/sweeps/ramp_time/fast/07/spec/ramp_fast/fast_ramp_6276n |
| fast | 8 | 6.818 | 4.8689 | pass | build/sweeps/ramp_time/fast/08/spec/ramp_fast/fast_ramp_6818n |
| fast | 9 | 6.541 | 17.657 | fail | build/sweeps/ramp_time/fast/09/spec/ramp_fast/fast_ramp_6541n |
| fast | 10 | 6.678 | 6.6287 | pass | build/sweeps/ramp_time/fast/10/spec/ramp_fast/fast_ramp_6678n |
