#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_overshoot.py   powered-rail overshoot at the three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import OVERSHOOT_COLUMNS
from measure.waves import load
from plot_common import CORNERS, finish, two_panels


def main(folder, output):
    folder = Path(folder)
    figure, axes = two_panels()
    for corner, colour in CORNERS:
        waves = load(folder / corner / "overshoot.dat", OVERSHOOT_COLUMNS)
        time = waves["time"] * 1e6
        for axis, (start, stop) in ((axes[0], (4.99, 5.05)), (axes[1], (4.8, 7.6))):
            keep = (time >= start) & (time <= stop)
            axis.plot(time[keep], waves["rail"][keep], colour, label=f"rail, {corner}")
            axis.plot(time[keep], waves["gate"][keep], colour + "--", label=f"gate, {corner}")
            axis.plot(time[keep], waves["hold"][keep], colour + ":", label=f"hold, {corner}")
    finish(figure, axes, ("firing, 5.00 to 5.05 us", "hold and release"), "time (us)",
           "3.3 to 8 V overshoot of 400 ns from 10 ohm, extracted cells (overshoot bench of signoff/fujclamp.toml)", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_overshoot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
