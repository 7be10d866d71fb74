#!/usr/bin/env python3
# ------------------------------------------------------------------
# leakage_temperature.py   idle bench at the sweep's temperature corners
# ------------------------------------------------------------------
import csv
import sys
from pathlib import Path

from sweep_common import ROOT, SweepError, configurations, drawn_cells, outcome, result_lines, shown, simulate

BENCH = "idle"
TOTAL = "idd_na"
OUT = ROOT / "build" / "sweeps" / "leakage_temperature"


def sweep_corners(config):
    """The configuration's own corners, coldest first."""
    corners = configurations(config)[0].get("corner", [])
    if not corners:
        raise SweepError(f"{config}: no corner of its own")
    return sorted(corners, key=lambda corner: corner["temp"])


def write_table(path, points):
    names = []
    for _, found in points:
        names += [name for name in found.figures if name not in names]
    with Path(path).open("w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(["temperature_c", *names, "status", "netlist", "run"])
        for corner, found in points:
            status = f"no figure: {found.failure}" if found.failure else "measured"
            table.writerow([corner["temp"], *[found.figures.get(name, "") for name in names],
                            status, found.netlist, shown(found.folder)])


def main(config, table):
    try:
        corners = sweep_corners(config)
        cells = drawn_cells(config)
        text, status = simulate(config, BENCH, [corner["name"] for corner in corners], OUT, jobs=2)
        results = result_lines(text, BENCH)
    except SweepError as error:
        print(f"leakage_temperature: {error}", file=sys.stderr)
        return 2
    points = [(corner, outcome(results, status, OUT, BENCH, corner["name"], cells, needed=[TOTAL]))
              for corner in corners]
    write_table(table, points)

    failed = [f"{corner['temp']} C" for corner, found in points if found.failure]
    if failed:
        print(f"leakage_temperature: no figure at {', '.join(failed)}; see {table}", file=sys.stderr)
        return 1
    print(f"leakage_temperature: {len(points)} temperatures measured, written to {table}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: leakage_temperature.py CONFIG TABLE.csv")
    sys.exit(main(sys.argv[1], sys.argv[2]))
