# ------------------------------------------------------------------
# plot_common.py   shared frame of the corner plots
# ------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waves import load

CORNERS = (("tt", "k"), ("slow", "b"), ("fast", "r"))


def two_panels():
    return plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)


def finish(figure, axes, titles, xlabel, suptitle, output):
    for axis, title in zip(axes, titles):
        axis.set_title(title)
        axis.set_xlabel(xlabel)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, ncol=3)
    figure.suptitle(suptitle, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def corner_waves(folder, file, columns, windows, traces, scale=1e6):
    """Two panels of traces at each corner: windows are (start, stop) in the time unit, traces (column, style, label)."""
    figure, axes = two_panels()
    for corner, colour in CORNERS:
        waves = load(Path(folder) / corner / file, columns)
        time = waves["time"] * scale
        for axis, (start, stop) in zip(axes, windows):
            keep = (time >= start) & (time <= stop)
            for column, style, label in traces:
                axis.plot(time[keep], waves[column][keep], colour + style, label=f"{label}, {corner}")
    return figure, axes
