#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_powered.py   discharge into the powered rail at three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import POWERED_COLUMNS
from measure.waves import load
from plot_common import CORNERS, finish, two_panels


def main(folder, output):
    folder = Path(folder)
    figure, axes = two_panels()
    for corner, colour in CORNERS:
        waves = load(folder / corner / "powered.dat", POWERED_COLUMNS)
        time = waves["time"] * 1e6
        for axis, (start, stop) in ((axes[0], (0.995, 1.03)), (axes[1], (0.9, 4.0))):
            keep = (time >= start) & (time <= stop)
            axis.plot(time[keep], waves["rail"][keep], colour, label=f"rail, {corner}")
            axis.plot(time[keep], waves["gate"][keep], colour + "--", label=f"gate, {corner}")
            axis.plot(time[keep], waves["hb"][keep], colour + ":", label=f"HB, {corner}")
    finish(figure, axes, ("firing, 0.995 to 1.03 us", "hold and release"), "time (us)",
           "1.5 kV HBM into the rail held at its supply through 10 ohm, extracted cells (powered bench of signoff/fujclamp.toml)",
           output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_powered.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
