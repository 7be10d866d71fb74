# Smallest supply step that fires fujclamp_lv

The step bench holds the supply at 1.32 V and then steps it up by the rise. A step fires the clamp, and fails, when switch_peak_ua exceeds 10 uA, the limit of row step_quiet. The rise is set through `--at rise` of `signoff sim signoff/fujclamp_lv.toml step` on the schematic, and searched by bisection between +0.198 and +0.8 V, with 8 steps after the two ends. This page is written by scripts/step_fire.py from sweeps/step_fire_lv.toml, and the runs of `make step-fire` are in build/sweeps/step_fire_lv.

The smallest firing and the largest passing step at each corner are listed below.

| Corner | Smallest firing step (V) | Largest passing step (V) | Status |
|--------|--------------------------|--------------------------|--------|
| tt |  | 0.8 | no step up to +0.8 V fires |
| slow |  | 0.8 | no step up to +0.8 V fires |
| fast |  | 0.8 | no step up to +0.8 V fires |

Every step tried is listed below, in the order tried.

| Corner | Step | Rise (V) | switch_peak_ua | firings | Result | Run |
|--------|------|----------|----------------|---------|--------|-----|
| tt | 1 | 0.198 | 1.1554 | 0 | pass | build/sweeps/step_fire_lv/tt/01/spec/step/tt_rise_0.198 |
| tt | 2 | 0.8 | 4.4244 | 0 | pass | build/sweeps/step_fire_lv/tt/02/spec/step/tt_rise_0.8 |
| slow | 1 | 0.198 | 0.99541 | 0 | pass | build/sweeps/step_fire_lv/slow/01/spec/step/slow_rise_0.198 |
| slow | 2 | 0.8 | 4.0098 | 0 | pass | build/sweeps/step_fire_lv/slow/02/spec/step/slow_rise_0.8 |
| fast | 1 | 0.198 | 3.9218 | 0 | pass | build/sweeps/step_fire_lv/fast/01/spec/step/fast_rise_0.198 |
| fast | 2 | 0.8 | 7.62 | 0 | pass | build/sweeps/step_fire_lv/fast/02/spec/step/fast_rise_0.8 |
