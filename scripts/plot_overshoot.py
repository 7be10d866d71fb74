#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_overshoot.py   powered-rail overshoot at the three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import OVERSHOOT_COLUMNS
from plot_common import corner_waves, finish


def main(folder, output):
    figure, axes = corner_waves(folder, "overshoot.dat", OVERSHOOT_COLUMNS, ((4.99, 5.05), (4.8, 7.6)),
                                (("rail", "", "rail"), ("gate", "--", "gate"), ("hold", ":", "hold")))
    finish(figure, axes, ("firing, 5.00 to 5.05 us", "hold and release"), "time (us)",
           "3.3 to 8 V overshoot of 400 ns from 10 ohm, extracted cells (overshoot bench of signoff/fujclamp.toml)", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_overshoot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
