#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_model.py   peak rail against level, and clamp V against I
# ------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import HBM_COLUMNS
from measure.waves import load, load_csv
from plot_common import CORNERS

RUN = "signoff run signoff/fujclamp.toml, model bench"


def finish(figure, axis, xlabel, ylabel, title, output):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"{title}\n({RUN})", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def peak_against_level(folder, output):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    for corner, colour in CORNERS:
        table = load_csv(folder / corner / "model_sweep.csv", ["level_v", "model_peak_v", "transistor_peak_v"])
        level = table["level_v"] / 1e3
        axis.plot(level, table["model_peak_v"], colour + "-", label=f"model, {corner}")
        measured = ~np.isnan(table["transistor_peak_v"])
        axis.plot(level[measured], table["transistor_peak_v"][measured], colour + "o",
                  label=f"extracted, {corner}")
    axis.axhline(6.5, color="grey", linestyle=":", label="6.5 V limit")
    finish(figure, axis, "HBM level (kV)", "peak rail (V)", "Peak rail, model and extracted cells", output)


def clamp_voltage_against_current(folder, output):
    """Rail against switch current over the 2 kV discharge's decay, while the gate is on.

    The model has no hold, so its gate falls once the detector catches up
    with a falling rail; those samples are left out.
    """
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    for corner, colour in CORNERS:
        for source, style, label in (("model", "--", "model"), ("transistor", "-", "extracted")):
            waves = load(folder / corner / f"{source}_2000" / "hbm.dat", HBM_COLUMNS)
            keep = (waves["time"] >= 12e-9) & (waves["gate_b"] >= 0.8 * waves["rail_b"])
            axis.plot(waves["isw_b"][keep], waves["rail_b"][keep], colour + style, label=f"{label}, {corner}")
    finish(figure, axis, "clamp current (A)", "rail (V)", "Clamp V against I, 2 kV decay, gate on", output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py RUN_FOLDER PEAK.png CLAMP.png")
    peak_against_level(Path(sys.argv[1]), sys.argv[2])
    clamp_voltage_against_current(Path(sys.argv[1]), sys.argv[3])
