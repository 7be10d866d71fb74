#!/usr/bin/env python3
# ------------------------------------------------------------------
# step_fire.py   smallest supply step that fires the clamp
# ------------------------------------------------------------------
import sys
from pathlib import Path

from sweep_common import ROOT, Method, bisect, bracket_status, deck_parameters, netlist_words, points_table, run_sweep, shown

OUT = ROOT / "build" / "sweeps"
SETTINGS = ("lowest_mv", "highest_mv")


def middle(passing, failing):
    return (passing + failing) // 2


def search(judge, lowest_mv, highest_mv, steps):
    """Bisection of the step height in mV: the lowest step is tried first, then the highest."""
    low, high = sorted((int(lowest_mv), int(highest_mv)))
    return bisect(judge, low, high, steps, middle)


def volts(rise_mv):
    return "" if rise_mv is None else f"{rise_mv / 1000:g}"


def rise_text(rise_mv):
    """The rise as signoff sim prints it back in its result line (2.0, not 2)."""
    return str(rise_mv / 1000)


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
def write_table(path, settings_path, sweep, base, results):
    settings, figure = sweep.settings, sweep.figure
    design = Path(settings["config"]).stem
    low, high = sorted((settings["lowest_mv"], settings["highest_mv"]))
    lines = [
        f"# Smallest supply step that fires {design}",
        "",
        f"The {sweep.bench} bench holds the supply at {base} V and then steps it up by the rise. A step fires the "
        f"clamp, and fails, when {figure} exceeds {sweep.limit:g} {sweep.row.get('unit', '')}, the limit of row "
        f"{sweep.row['name']}. The rise is set through `--at {settings['parameter']}` of "
        f"`signoff sim {settings['config']} {sweep.bench}` on {netlist_words(settings['netlist'])}, and searched by "
        f"bisection between +{volts(low)} and +{volts(high)} V, with {settings['steps']} steps after the two ends. "
        f"This page is written by scripts/step_fire.py from {shown(Path(settings_path).resolve())}, and the runs "
        f"of `make step-fire` are in {shown(sweep.out)}.",
        "",
        "The smallest firing and the largest passing step at each corner are listed below.",
        "",
        "| Corner | Smallest firing step (V) | Largest passing step (V) | Status |",
        "|--------|--------------------------|--------------------------|--------|",
    ]
    for corner, (found, _) in results.items():
        status = bracket_status(found, f"unmet: the step of +{volts(low)} V fires", f"no step up to +{volts(high)} V fires")
        lines.append(f"| {corner} | {volts(found.failing)} | {volts(found.passing)} | {status} |")
    lines += ["", "Every step tried is listed below, in the order tried.", ""]
    lines += points_table(results, "Rise (V)", volts, [figure, "firings"])
    Path(path).write_text("\n".join(lines) + "\n")


def summary(found):
    return f"smallest firing +{volts(found.failing) or 'none'} V, largest passing +{volts(found.passing) or 'none'} V"


METHOD = Method("step_fire", SETTINGS,
                lambda judge, settings: search(judge, settings["lowest_mv"], settings["highest_mv"], settings["steps"]),
                rise_text, lambda deck: deck_parameters(deck)["base"], write_table, summary)


def main(settings_path, table):
    return run_sweep(METHOD, OUT, settings_path, table)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: step_fire.py SETTINGS.toml TABLE.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
