#!/usr/bin/env python3
# ------------------------------------------------------------------
# ramp_time.py   fastest passing supply ramp at each corner
# ------------------------------------------------------------------
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sweep_common import ROOT, SweepError, drawn_cells, outcome, result_lines, shown, simulate, spec_row

OUT = ROOT / "build" / "sweeps" / "ramp_time"
SETTINGS = ("config", "row", "parameter", "corners", "fastest_ns", "slowest_ns", "steps")


@dataclass
class Search:
    """Fastest passing and slowest failing ramp (ns) among those tried; failed when a run gave no figure."""
    fastest_pass: int | None = None
    slowest_fail: int | None = None
    failed: bool = False


@dataclass
class Point:
    corner: str
    step: int
    ramp_ns: int
    figures: dict = field(default_factory=dict)
    verdict: str = ""
    folder: Path | None = None


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------
def search(judge, fastest_ns, slowest_ns, steps):
    """Geometric bisection of the ramp time, in a fixed number of steps.

    judge(ramp_ns) is True for a pass, False for a fail and None for a
    run with no figure, which ends the search. The slowest ramp is tried
    first, then the fastest, then at most `steps` ramps between them.
    """
    fast, slow = sorted((int(fastest_ns), int(slowest_ns)))
    found = Search()
    verdict = judge(slow)
    if verdict is None:
        found.failed = True
        return found
    if not verdict:
        found.slowest_fail = slow
        return found
    found.fastest_pass = slow
    verdict = judge(fast)
    if verdict is None:
        found.failed = True
        return found
    if verdict:
        found.fastest_pass = fast
        return found
    found.slowest_fail = fast

    for _ in range(steps):
        middle = round(math.sqrt(found.slowest_fail * found.fastest_pass))
        if not found.slowest_fail < middle < found.fastest_pass:
            break
        verdict = judge(middle)
        if verdict is None:
            found.failed = True
            break
        if verdict:
            found.fastest_pass = middle
        else:
            found.slowest_fail = middle
    return found


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
def corner_search(settings, corner, cells, bench, figure, limit):
    points = []

    def judge(ramp_ns):
        point = Point(corner, len(points) + 1, ramp_ns)
        points.append(point)
        at = {settings["parameter"]: f"{ramp_ns}n"}
        out = OUT / corner / f"{point.step:02d}"
        text, status = simulate(settings["config"], bench, [corner], out, at=at)
        try:
            results = result_lines(text, bench)
        except SweepError as error:
            point.verdict = f"no figure: {error}"
            return None
        found = outcome(results, status, out, bench, corner, cells, at=at, needed=[figure])
        point.folder = found.folder
        if found.failure:
            point.verdict = f"no figure: {found.failure}"
            return None
        point.figures = found.figures
        passed = float(found.figures[figure]) <= limit
        point.verdict = "pass" if passed else "fail"
        return passed

    found = search(judge, settings["fastest_ns"], settings["slowest_ns"], settings["steps"])
    return found, points


def microseconds(ramp_ns):
    return "" if ramp_ns is None else f"{ramp_ns / 1000:g}"


def write_table(path, settings, row, results):
    bench, figure = row["figure"].split(".", 1)
    lines = [
        "# Minimum supply ramp time",
        "",
        f"The {bench} bench ramps the supply from 0 to 3.6 V. A ramp passes when {figure} is at most "
        f"{row['max']:g} {row.get('unit', '')}, the limit of row {row['name']}. The ramp time is set through "
        f"`--at {settings['parameter']}` of `signoff sim {settings['config']} {bench}` on the extracted cells, and "
        f"searched by geometric bisection between {microseconds(settings['fastest_ns'])} and "
        f"{microseconds(settings['slowest_ns'])} us, with {settings['steps']} steps after the two ends. "
        f"The runs of `make ramp-time` are in {shown(OUT)}.",
        "",
        "The fastest passing ramp at each corner is listed below.",
        "",
        "| Corner | Fastest passing ramp (us) | Slowest failing ramp (us) | Status |",
        "|--------|---------------------------|---------------------------|--------|",
    ]
    for corner, (found, _) in results.items():
        if found.failed:
            status = "search stopped: a run gave no figure"
        elif found.fastest_pass is None:
            status = f"unmet: no passing ramp up to {microseconds(settings['slowest_ns'])} us"
        elif found.slowest_fail is None:
            status = "every ramp tried passes"
        else:
            status = "found"
        lines.append(f"| {corner} | {microseconds(found.fastest_pass)} | {microseconds(found.slowest_fail)} | {status} |")
    lines += [
        "",
        "Every ramp tried is listed below, in the order tried.",
        "",
        f"| Corner | Step | Ramp (us) | {figure} | Result | Run |",
        "|--------|------|-----------|" + "-" * (len(figure) + 2) + "|--------|-----|",
    ]
    for corner, (_, points) in results.items():
        for point in points:
            run = shown(point.folder) if point.folder else ""
            lines.append(f"| {corner} | {point.step} | {microseconds(point.ramp_ns)} | "
                         f"{point.figures.get(figure, '')} | {point.verdict} | {run} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(settings_path, table):
    try:
        with Path(settings_path).open("rb") as handle:
            settings = tomllib.load(handle)
        missing = [key for key in SETTINGS if key not in settings]
        if missing:
            raise KeyError(", ".join(missing))
        row = spec_row(settings["config"], settings["row"])
        bench, figure = row["figure"].split(".", 1)
        limit = float(row["max"])
        cells = drawn_cells(settings["config"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError, SweepError) as error:
        print(f"ramp_time: {settings_path}: {error!r}", file=sys.stderr)
        return 2

    results = {}
    for corner in settings["corners"]:
        results[corner] = corner_search(settings, corner, cells, bench, figure, limit)
    write_table(table, settings, row, results)

    for corner, (found, _) in results.items():
        print(f"ramp_time {corner}: fastest passing {microseconds(found.fastest_pass) or 'none'} us, "
              f"slowest failing {microseconds(found.slowest_fail) or 'none'} us")
    failed = [corner for corner, (found, _) in results.items() if found.failed]
    if failed:
        print(f"ramp_time: a run gave no figure at {', '.join(failed)}; see {table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ramp_time.py SETTINGS.toml TABLE.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
