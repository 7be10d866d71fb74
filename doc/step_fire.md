# Smallest supply step that fires fujclamp

The step bench holds the supply at 3.6 V and then steps it up by the rise. A step fires the clamp, and fails, when switch_peak_ua exceeds 10 uA, the limit of row step_quiet. The rise is set through `--at rise` of `signoff sim signoff/fujclamp.toml step` on the extracted cells, and searched by bisection between +0.54 and +2 V, with 8 steps after the two ends. This page is written by scripts/step_fire.py from sweeps/step_fire.toml, and the runs of `make step-fire` are in build/sweeps/step_fire.

The smallest firing and the largest passing step at each corner are listed below.

| Corner | Smallest firing step (V) | Largest passing step (V) | Status |
|--------|--------------------------|--------------------------|--------|
| tt | 0.847 | 0.841 | found |
| slow | 0.95 | 0.944 | found |
| fast | 0.744 | 0.738 | found |

Every step tried is listed below, in the order tried.

| Corner | Step | Rise (V) | switch_peak_ua | firings | Result | Run |
|--------|------|----------|----------------|---------|--------|-----|
| tt | 1 | 0.54 | 3.5535 | 0 | pass | build/sweeps/step_fire/tt/01/spec/step/tt_rise_0.54 |
| tt | 2 | 2 | 8.3987e+05 | 1 | fail | build/sweeps/step_fire/tt/02/spec/step/tt_rise_2.0 |
| tt | 3 | 1.27 | 6.764e+05 | 1 | fail | build/sweeps/step_fire/tt/03/spec/step/tt_rise_1.27 |
| tt | 4 | 0.905 | 5.9554e+05 | 1 | fail | build/sweeps/step_fire/tt/04/spec/step/tt_rise_0.905 |
| tt | 5 | 0.722 | 4.7521 | 0 | pass | build/sweeps/step_fire/tt/05/spec/step/tt_rise_0.722 |
| tt | 6 | 0.813 | 5.3516 | 0 | pass | build/sweeps/step_fire/tt/06/spec/step/tt_rise_0.813 |
| tt | 7 | 0.859 | 5.8542e+05 | 1 | fail | build/sweeps/step_fire/tt/07/spec/step/tt_rise_0.859 |
| tt | 8 | 0.836 | 5.5031 | 0 | pass | build/sweeps/step_fire/tt/08/spec/step/tt_rise_0.836 |
| tt | 9 | 0.847 | 5.8275e+05 | 1 | fail | build/sweeps/step_fire/tt/09/spec/step/tt_rise_0.847 |
| tt | 10 | 0.841 | 5.5361 | 0 | pass | build/sweeps/step_fire/tt/10/spec/step/tt_rise_0.841 |
| slow | 1 | 0.54 | 3.5041 | 0 | pass | build/sweeps/step_fire/slow/01/spec/step/slow_rise_0.54 |
| slow | 2 | 2 | 9.5681e+05 | 1 | fail | build/sweeps/step_fire/slow/02/spec/step/slow_rise_2.0 |
| slow | 3 | 1.27 | 7.7705e+05 | 1 | fail | build/sweeps/step_fire/slow/03/spec/step/slow_rise_1.27 |
| slow | 4 | 0.905 | 6.2389 | 0 | pass | build/sweeps/step_fire/slow/04/spec/step/slow_rise_0.905 |
| slow | 5 | 1.087 | 7.3154e+05 | 1 | fail | build/sweeps/step_fire/slow/05/spec/step/slow_rise_1.087 |
| slow | 6 | 0.996 | 7.0883e+05 | 1 | fail | build/sweeps/step_fire/slow/06/spec/step/slow_rise_0.996 |
| slow | 7 | 0.95 | 6.9731e+05 | 1 | fail | build/sweeps/step_fire/slow/07/spec/step/slow_rise_0.95 |
| slow | 8 | 0.927 | 6.4741 | 0 | pass | build/sweeps/step_fire/slow/08/spec/step/slow_rise_0.927 |
| slow | 9 | 0.938 | 6.5845 | 0 | pass | build/sweeps/step_fire/slow/09/spec/step/slow_rise_0.938 |
| slow | 10 | 0.944 | 6.6423 | 0 | pass | build/sweeps/step_fire/slow/10/spec/step/slow_rise_0.944 |
| fast | 1 | 0.54 | 3.6279 | 0 | pass | build/sweeps/step_fire/fast/01/spec/step/fast_rise_0.54 |
| fast | 2 | 2 | 7.3925e+05 | 1 | fail | build/sweeps/step_fire/fast/02/spec/step/fast_rise_2.0 |
| fast | 3 | 1.27 | 5.941e+05 | 1 | fail | build/sweeps/step_fire/fast/03/spec/step/fast_rise_1.27 |
| fast | 4 | 0.905 | 5.2361e+05 | 1 | fail | build/sweeps/step_fire/fast/04/spec/step/fast_rise_0.905 |
| fast | 5 | 0.722 | 4.8471 | 0 | pass | build/sweeps/step_fire/fast/05/spec/step/fast_rise_0.722 |
| fast | 6 | 0.813 | 5.0611e+05 | 1 | fail | build/sweeps/step_fire/fast/06/spec/step/fast_rise_0.813 |
| fast | 7 | 0.767 | 4.974e+05 | 1 | fail | build/sweeps/step_fire/fast/07/spec/step/fast_rise_0.767 |
| fast | 8 | 0.744 | 4.9306e+05 | 1 | fail | build/sweeps/step_fire/fast/08/spec/step/fast_rise_0.744 |
| fast | 9 | 0.733 | 4.9208 | 0 | pass | build/sweeps/step_fire/fast/09/spec/step/fast_rise_0.733 |
| fast | 10 | 0.738 | 4.9543 | 0 | pass | build/sweeps/step_fire/fast/10/spec/step/fast_rise_0.738 |
