# Smallest supply step that fires fujclamp_lv

The step bench holds the supply at 1.32 V and then steps it up by the rise. A step fires the clamp, and fails, when switch_peak_ua exceeds 10 uA, the limit of row step_quiet. The rise is set through `--at rise` of `signoff sim signoff/fujclamp_lv.toml step` on the schematic, and searched by bisection between +0.198 and +0.8 V, with 8 steps after the two ends. This page is written by scripts/step_fire.py from sweeps/step_fire_lv.toml, and the runs of `make step-fire` are in build/sweeps/step_fire_lv.

The smallest firing and the largest passing step at each corner are listed below.

| Corner | Smallest firing step (V) | Largest passing step (V) | Status |
|--------|--------------------------|--------------------------|--------|
| tt | 0.58 | 0.578 | found |
| slow | 0.634 | 0.632 | found |
| fast | 0.514 | 0.512 | found |

Every step tried is listed below, in the order tried.

| Corner | Step | Rise (V) | switch_peak_ua | firings | Result | Run |
|--------|------|----------|----------------|---------|--------|-----|
| tt | 1 | 0.198 | 1.1574 | 0 | pass | build/sweeps/step_fire_lv/tt/01/spec/step/tt_rise_0.198 |
| tt | 2 | 0.8 | 5.8282e+05 | 1 | fail | build/sweeps/step_fire_lv/tt/02/spec/step/tt_rise_0.8 |
| tt | 3 | 0.499 | 2.7983 | 0 | pass | build/sweeps/step_fire_lv/tt/03/spec/step/tt_rise_0.499 |
| tt | 4 | 0.649 | 5.3203e+05 | 1 | fail | build/sweeps/step_fire_lv/tt/04/spec/step/tt_rise_0.649 |
| tt | 5 | 0.574 | 3.207 | 0 | pass | build/sweeps/step_fire_lv/tt/05/spec/step/tt_rise_0.574 |
| tt | 6 | 0.611 | 5.2595e+05 | 1 | fail | build/sweeps/step_fire_lv/tt/06/spec/step/tt_rise_0.611 |
| tt | 7 | 0.592 | 5.2374e+05 | 1 | fail | build/sweeps/step_fire_lv/tt/07/spec/step/tt_rise_0.592 |
| tt | 8 | 0.583 | 5.1764e+05 | 1 | fail | build/sweeps/step_fire_lv/tt/08/spec/step/tt_rise_0.583 |
| tt | 9 | 0.578 | 3.2288 | 0 | pass | build/sweeps/step_fire_lv/tt/09/spec/step/tt_rise_0.578 |
| tt | 10 | 0.58 | 5.1858e+05 | 1 | fail | build/sweeps/step_fire_lv/tt/10/spec/step/tt_rise_0.58 |
| slow | 1 | 0.198 | 0.99707 | 0 | pass | build/sweeps/step_fire_lv/slow/01/spec/step/slow_rise_0.198 |
| slow | 2 | 0.8 | 6.4451e+05 | 1 | fail | build/sweeps/step_fire_lv/slow/02/spec/step/slow_rise_0.8 |
| slow | 3 | 0.499 | 2.5082 | 0 | pass | build/sweeps/step_fire_lv/slow/03/spec/step/slow_rise_0.499 |
| slow | 4 | 0.649 | 5.6881e+05 | 1 | fail | build/sweeps/step_fire_lv/slow/04/spec/step/slow_rise_0.649 |
| slow | 5 | 0.574 | 2.8842 | 0 | pass | build/sweeps/step_fire_lv/slow/05/spec/step/slow_rise_0.574 |
| slow | 6 | 0.611 | 3.0697 | 0 | pass | build/sweeps/step_fire_lv/slow/06/spec/step/slow_rise_0.611 |
| slow | 7 | 0.63 | 3.1649 | 0 | pass | build/sweeps/step_fire_lv/slow/07/spec/step/slow_rise_0.63 |
| slow | 8 | 0.639 | 5.6629e+05 | 1 | fail | build/sweeps/step_fire_lv/slow/08/spec/step/slow_rise_0.639 |
| slow | 9 | 0.634 | 5.6364e+05 | 1 | fail | build/sweeps/step_fire_lv/slow/09/spec/step/slow_rise_0.634 |
| slow | 10 | 0.632 | 3.1749 | 0 | pass | build/sweeps/step_fire_lv/slow/10/spec/step/slow_rise_0.632 |
| fast | 1 | 0.198 | 3.924 | 0 | pass | build/sweeps/step_fire_lv/fast/01/spec/step/fast_rise_0.198 |
| fast | 2 | 0.8 | 5.53e+05 | 1 | fail | build/sweeps/step_fire_lv/fast/02/spec/step/fast_rise_0.8 |
| fast | 3 | 0.499 | 5.7787 | 0 | pass | build/sweeps/step_fire_lv/fast/03/spec/step/fast_rise_0.499 |
| fast | 4 | 0.649 | 5.2541e+05 | 1 | fail | build/sweeps/step_fire_lv/fast/04/spec/step/fast_rise_0.649 |
| fast | 5 | 0.574 | 5.0108e+05 | 1 | fail | build/sweeps/step_fire_lv/fast/05/spec/step/fast_rise_0.574 |
| fast | 6 | 0.536 | 4.9199e+05 | 1 | fail | build/sweeps/step_fire_lv/fast/06/spec/step/fast_rise_0.536 |
| fast | 7 | 0.517 | 4.8221e+05 | 1 | fail | build/sweeps/step_fire_lv/fast/07/spec/step/fast_rise_0.517 |
| fast | 8 | 0.508 | 5.8342 | 0 | pass | build/sweeps/step_fire_lv/fast/08/spec/step/fast_rise_0.508 |
| fast | 9 | 0.512 | 9.51 | 0 | pass | build/sweeps/step_fire_lv/fast/09/spec/step/fast_rise_0.512 |
| fast | 10 | 0.514 | 4.8242e+05 | 1 | fail | build/sweeps/step_fire_lv/fast/10/spec/step/fast_rise_0.514 |
