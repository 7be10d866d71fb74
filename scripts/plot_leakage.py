#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_leakage.py   supply current against temperature, fast corner
# ------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.tables import load_table, number
from measure.waves import MeasureError

SERIES = (("idd_na", "supply", "k"),
          ("idd_nopnp_na", "supply without the PNP estimates", "g"),
          ("ground_na", "to VSS", "b"),
          ("switch_na", "switch", "r"))


@dataclass
class Sweep:
    temperatures: list = field(default_factory=list)
    currents: dict = field(default_factory=lambda: {name: [] for name, _, _ in SERIES})
    failed: list = field(default_factory=list)
    netlist: str = ""
    run: str = ""


def read_sweep(path):
    """Measured currents (nA) by temperature, and the temperatures that gave no figure."""
    rows = load_table(path, ["temperature_c", *[name for name, _, _ in SERIES], "status", "netlist", "run"])
    sweep = Sweep()
    for row in rows:
        temperature = number(path, row, "temperature_c")
        if row["status"] != "measured":
            sweep.failed.append((temperature, row["status"]))
            continue
        sweep.temperatures.append(temperature)
        for name, _, _ in SERIES:
            value = number(path, row, name)
            if value <= 0:
                raise MeasureError(f"{path}: {name} at {temperature:g} C is {value:g} nA, not on a log axis")
            sweep.currents[name].append(value)
    if not sweep.temperatures:
        raise MeasureError(f"{path}: no measured temperature")
    sweep.netlist = ", ".join(sorted({row["netlist"] for row in rows}))
    sweep.run = os.path.commonpath([row["run"] for row in rows])
    return sweep


def main(table, output):
    sweep = read_sweep(table)
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=90)
    for name, label, colour in SERIES:
        axis.semilogy(sweep.temperatures, sweep.currents[name], colour + "o-", label=label)
    for temperature, status in sweep.failed:
        axis.axvline(temperature, color="0.5", linestyle=":")
        axis.annotate("no figure", (temperature, 0.5), xycoords=("data", "axes fraction"),
                      rotation=90, fontsize=7, ha="right", va="center")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("current (nA)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.suptitle(f"idle bench at ff, 3.6 V, bcs passives, {sweep.netlist} cells\n"
                    f"make leakage-temperature, runs in {sweep.run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_leakage.py TABLE.csv OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot_leakage: {error}")
