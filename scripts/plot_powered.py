#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_powered.py   discharge into the powered rail at three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import POWERED_COLUMNS
from plot_common import corner_waves, finish


def main(folder, output):
    figure, axes = corner_waves(folder, "powered.dat", POWERED_COLUMNS, ((0.995, 1.03), (0.9, 4.0)),
                                (("rail", "", "rail"), ("gate", "--", "gate"), ("hb", ":", "HB")))
    finish(figure, axes, ("firing, 0.995 to 1.03 us", "hold and release"), "time (us)",
           "1.5 kV HBM into the rail held at its supply through 10 ohm, extracted cells (powered bench of signoff/fujclamp.toml)", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_powered.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
