#!/usr/bin/env python3
# ------------------------------------------------------------------
# ramp_time.py   fastest passing supply ramp at each corner
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

from sweep_common import (ROOT, Method, bisect, bracket_status, netlist_words, points_table, run_sweep, shown,
                          source_levels)

OUT = ROOT / "build" / "sweeps"
SETTINGS = ("fastest_ns", "slowest_ns")


def geometric_middle(passing, failing):
    return round(math.sqrt(passing * failing))


def search(judge, fastest_ns, slowest_ns, steps):
    """Geometric bisection of the ramp time: the slowest ramp is tried first, then the fastest."""
    fast, slow = sorted((int(fastest_ns), int(slowest_ns)))
    return bisect(judge, slow, fast, steps, geometric_middle)


def ramp_text(ramp_ns):
    return f"{ramp_ns}n"


def microseconds(ramp_ns):
    return "" if ramp_ns is None else f"{ramp_ns / 1000:g}"


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
def write_table(path, settings_path, sweep, levels, results):
    settings, figure = sweep.settings, sweep.figure
    design = Path(settings["config"]).stem
    lines = [
        f"# Minimum supply ramp time of {design}",
        "",
        f"The {sweep.bench} bench ramps the supply from {levels[0]} to {levels[-1]} V. A ramp passes when {figure} "
        f"is at most {sweep.limit:g} {sweep.row.get('unit', '')}, the limit of row {sweep.row['name']}. The ramp "
        f"time is set through `--at {settings['parameter']}` of `signoff sim {settings['config']} {sweep.bench}` on "
        f"{netlist_words(settings['netlist'])}, and searched by geometric bisection between "
        f"{microseconds(settings['fastest_ns'])} and {microseconds(settings['slowest_ns'])} us, with "
        f"{settings['steps']} steps after the two ends. This page is written by scripts/ramp_time.py from "
        f"{shown(Path(settings_path).resolve())}, and the runs of `make ramp-time` are in {shown(sweep.out)}.",
        "",
        "The fastest passing ramp at each corner is listed below.",
        "",
        "| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |",
        "|--------|---------------------------|---------------------------|--------|",
    ]
    for corner, (found, _) in results.items():
        status = bracket_status(found, f"unmet: no passing ramp up to {microseconds(settings['slowest_ns'])} us",
                                "every ramp tried passes")
        lines.append(f"| {corner} | {microseconds(found.passing)} | {microseconds(found.failing)} | {status} |")
    lines += ["", "Every ramp tried is listed below, in the order tried.", ""]
    lines += points_table(results, "Ramp (us)", microseconds, [figure])
    Path(path).write_text("\n".join(lines) + "\n")


def summary(found):
    return (f"fastest passing {microseconds(found.passing) or 'none'} us, "
            f"slowest failing {microseconds(found.failing) or 'none'} us")


METHOD = Method("ramp_time", SETTINGS,
                lambda judge, settings: search(judge, settings["fastest_ns"], settings["slowest_ns"], settings["steps"]),
                ramp_text, lambda deck: source_levels(deck, "vsup"), write_table, summary)


def main(settings_path, table):
    return run_sweep(METHOD, OUT, settings_path, table)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ramp_time.py SETTINGS.toml TABLE.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
