#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_hbm.py   discharge waveforms at the three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import HBM_COLUMNS
from measure.waves import load


def main(folder, output):
    folder = Path(folder)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for corner, colour in (("tt", "k"), ("slow", "b"), ("fast", "r")):
        waves = load(folder / corner / "hbm.dat", HBM_COLUMNS)
        time = waves["time"] * 1e9
        for axis, stop in ((axes[0], 3.0), (axes[1], 400.0)):
            keep = time <= stop
            axis.plot(time[keep], waves["rail_b"][keep], colour, label=f"rail, {corner}")
            axis.plot(time[keep], waves["gate_b"][keep], colour + "--", label=f"gate, {corner}")
    axes[0].set_title("turn-on, first 3 ns")
    axes[1].set_title("whole discharge")
    for axis in axes:
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, ncol=3)
    figure.suptitle("1.5 kV HBM, schematic, PNP estimates left out (signoff run signoff/fujclamp.toml)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_hbm.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
