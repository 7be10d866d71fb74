#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_hbm.py   discharge waveforms at the three corners
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import HBM_COLUMNS
from measure.waves import load
from plot_common import CORNERS, finish, two_panels


def main(folder, output):
    folder = Path(folder)
    figure, axes = two_panels()
    for corner, colour in CORNERS:
        waves = load(folder / corner / "hbm.dat", HBM_COLUMNS)
        time = waves["time"] * 1e9
        for axis, stop in ((axes[0], 3.0), (axes[1], 400.0)):
            keep = time <= stop
            axis.plot(time[keep], waves["rail_b"][keep], colour, label=f"rail, {corner}")
            axis.plot(time[keep], waves["gate_b"][keep], colour + "--", label=f"gate, {corner}")
    finish(figure, axes, ("turn-on, first 3 ns", "whole discharge"), "time (ns)",
           "1.5 kV HBM, extracted cells, PNP estimates left out (signoff run signoff/fujclamp.toml)", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_hbm.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
