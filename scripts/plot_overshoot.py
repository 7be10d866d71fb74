#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_overshoot.py   powered-rail overshoot at the three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import OVERSHOOT_COLUMNS
from measure.waves import load


def main(folder, output):
    folder = Path(folder)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for corner, colour in (("tt", "k"), ("slow", "b"), ("fast", "r")):
        waves = load(folder / corner / "overshoot.dat", OVERSHOOT_COLUMNS)
        time = waves["time"] * 1e6
        for axis, (start, stop) in ((axes[0], (4.99, 5.05)), (axes[1], (4.8, 7.6))):
            keep = (time >= start) & (time <= stop)
            axis.plot(time[keep], waves["rail"][keep], colour, label=f"rail, {corner}")
            axis.plot(time[keep], waves["gate"][keep], colour + "--", label=f"gate, {corner}")
            axis.plot(time[keep], waves["hold"][keep], colour + ":", label=f"hold, {corner}")
    axes[0].set_title("firing, 5.00 to 5.05 us")
    axes[1].set_title("hold and release")
    for axis in axes:
        axis.set_xlabel("time (us)")
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, ncol=3)
    figure.suptitle("3.3 to 8 V overshoot of 400 ns from 10 ohm, schematic (signoff run signoff/fujclamp.toml)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_overshoot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
