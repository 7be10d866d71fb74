# ------------------------------------------------------------------
# sweep_common.py   signoff sim runs and figures for the sweeps
# ------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.-]+)(?P<at>(?: [\w.]+=\S+)*): (?P<rest>.*)$")
ITEM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
PWL = re.compile(r"pwl\s*\(([^)]*)\)", re.IGNORECASE)
NETLISTS = ("extracted", "schematic")


class SweepError(Exception):
    pass


@dataclass
class Outcome:
    """One run: its figures as printed, or why it gave none."""
    figures: dict
    failure: str
    netlist: str
    folder: Path


# ------------------------------------------------------------------
# configurations
# ------------------------------------------------------------------
def configurations(path):
    """The configuration and every file it includes, in reading order."""
    path = Path(path)
    full = path if path.is_absolute() else ROOT / path
    if not full.is_file():
        raise SweepError(f"{path}: no such configuration")
    with full.open("rb") as handle:
        data = tomllib.load(handle)
    found = [data]
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        found += configurations(name)
    return found


def entries(path, table):
    return [entry for data in configurations(path) for entry in data.get(table, [])]


def drawn_cells(config):
    cells = [cell["name"] for cell in entries(config, "cell") if "layout" in cell]
    if not cells:
        raise SweepError(f"{config}: no drawn cell")
    return cells


def library_cells(config):
    cells = [cell for data in configurations(config) for cell in data.get("library", {}).get("cells", [])]
    if not cells:
        raise SweepError(f"{config}: no library cells")
    return cells


def netlist_cells(config, netlist):
    """The cells whose netlist a run must show: the drawn ones when extracted, every library cell otherwise."""
    if netlist not in NETLISTS:
        raise SweepError(f"netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
    return drawn_cells(config) if netlist == "extracted" else library_cells(config)


def spec_row(config, name):
    rows = [row for row in entries(config, "spec") if row["name"] == name]
    if len(rows) != 1:
        raise SweepError(f"{config}: {len(rows)} rows named {name}")
    return rows[0]


def bench_deck(config, name):
    decks = [ROOT / bench["deck"] for bench in entries(config, "bench") if bench["name"] == name and "deck" in bench]
    if len(decks) != 1:
        raise SweepError(f"{config}: {len(decks)} deck benches named {name}")
    return decks[0]


# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------
def deck_parameters(path):
    """{name: value text} of a deck's .param lines."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            found.update(PARAM.findall(line.strip()[len(".param"):]))
    return found


def source_levels(path, source):
    """The levels of a source's PWL, as written in the deck."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == source.lower():
            match = PWL.search(line)
            if not match:
                break
            return match[1].split()[1::2]
    raise SweepError(f"{shown(path)}: no PWL source {source}")


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
def simulate(config, bench, corners, out, at=None, jobs=1):
    """signoff sim of one bench or a list of them, its output echoed; returns the output and the exit status."""
    benches = [bench] if isinstance(bench, str) else list(bench)
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", shown(out)]
    if at:
        command += ["--at", ",".join(f"{name}={value}" for name, value in at.items())]
    print("+ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout + done.stderr)
    sys.stdout.flush()
    return done.stdout, done.returncode


def figures_of(text, optional=()):
    """The name=value pairs of a result line, or None where the line reports a failure.

    A figure named in optional (a bench's may_fail) may read none, and is
    then left out.
    """
    figures = {}
    for item in text.split(", "):
        match = ITEM.match(item)
        if not match:
            return None
        if match[1] in optional and match[2] == "none":
            continue
        try:
            value = float(match[2])
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        figures[match[1]] = match[2]
    return figures


def result_lines(text, bench, optional=()):
    """{(corner, at text): figures or the failure message} of one bench's lines."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        key = (match["corner"], match["at"].strip())
        if key in found:
            raise SweepError(f"two result lines for {bench} {' '.join(key).strip()}")
        figures = figures_of(match["rest"], optional)
        found[key] = match["rest"].strip() if figures is None else figures
    return found


def netlist_of(folder, cells):
    """extracted, schematic or mixed, from the cells that a run simulated."""
    path = folder / "cells.spice"
    if not path.is_file():
        return "unknown"
    lines = set(path.read_text().splitlines())
    extracted = [cell for cell in cells if f"* {cell}, extracted by the project" in lines]
    if len(extracted) == len(cells):
        return "extracted"
    return "mixed" if extracted else "schematic"


def outcome(results, status, out, bench, corner, cells, at=None, needed=(), netlist="extracted"):
    """The outcome of one run, a failure wherever a figure is missing or the cells are not the netlist asked for."""
    at = at or {}
    at_text = " ".join(f"{name}={value}" for name, value in at.items())
    folder = out / "spec" / bench / "".join([corner] + [f"_{name}_{value}" for name, value in at.items()])
    simulated = netlist_of(folder, cells)
    found = results.get((corner, at_text))
    if found is None:
        return Outcome({}, f"no result line from signoff sim (exit {status})", simulated, folder)
    if isinstance(found, str):
        return Outcome({}, found, simulated, folder)
    missing = [name for name in needed if name not in found]
    if missing:
        return Outcome({}, f"no {', '.join(missing)} in the result line", simulated, folder)
    if simulated != netlist:
        return Outcome({}, f"figures from {simulated} cells, not the {netlist} ones", simulated, folder)
    return Outcome(found, "", simulated, folder)


# ------------------------------------------------------------------
# threshold searches
# ------------------------------------------------------------------
@dataclass
class Sweep:
    """A threshold sweep's settings and the row that judges each run."""
    settings: dict
    row: dict
    bench: str
    figure: str
    limit: float
    cells: list
    out: Path


@dataclass
class Bracket:
    """The passing and failing values nearest the threshold among those tried; failed when a run gave no figure."""
    passing: int | None = None
    failing: int | None = None
    failed: bool = False


@dataclass
class Point:
    corner: str
    step: int
    value: int
    figures: dict = field(default_factory=dict)
    verdict: str = ""
    folder: Path | None = None


def read_sweep(path, keys, out):
    """The settings of a threshold sweep with the keys it needs, its row and its cells."""
    try:
        with Path(path).open("rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    missing = [key for key in (*keys, "config", "row", "parameter", "netlist", "corners", "steps") if key not in settings]
    if missing:
        raise SweepError(f"{path}: no {', '.join(dict.fromkeys(missing))}")
    wrong = [key for key in (*keys, "steps") if not isinstance(settings[key], int) or settings[key] < 0]
    if wrong:
        raise SweepError(f"{path}: {', '.join(wrong)} must be whole numbers")
    if not settings["corners"]:
        raise SweepError(f"{path}: no corners")
    row = spec_row(settings["config"], settings["row"])
    if "max" not in row:
        raise SweepError(f"row {settings['row']} has no max to judge a run by")
    bench, figure = row["figure"].split(".", 1)
    cells = netlist_cells(settings["config"], settings["netlist"])
    return Sweep(settings, row, bench, figure, float(row["max"]), cells, Path(out) / Path(path).stem)


def bisect(judge, passing, failing, steps, middle):
    """Bisection between a value that should pass and one that should fail, in a fixed number of steps.

    judge(value) is True for a pass, False for a fail and None for a run
    with no figure, which ends the search. The passing end is tried first,
    then the failing end, then at most `steps` values middle(passing,
    failing) of the nearest pair.
    """
    found = Bracket()
    for end, expected in ((passing, True), (failing, False)):
        verdict = judge(end)
        if verdict is None:
            found.failed = True
            return found
        if verdict:
            found.passing = end
        else:
            found.failing = end
        if verdict != expected:
            return found

    for _ in range(steps):
        value = middle(found.passing, found.failing)
        if not min(found.passing, found.failing) < value < max(found.passing, found.failing):
            break
        verdict = judge(value)
        if verdict is None:
            found.failed = True
            break
        if verdict:
            found.passing = value
        else:
            found.failing = value
    return found


def corner_search(sweep, corner, search, value_text):
    """One corner's search(judge) on the sweep's parameter: the bracket found and every point tried."""
    points = []

    def judge(value):
        point = Point(corner, len(points) + 1, value)
        points.append(point)
        at = {sweep.settings["parameter"]: value_text(value)}
        out = sweep.out / corner / f"{point.step:02d}"
        text, status = simulate(sweep.settings["config"], sweep.bench, [corner], out, at=at)
        try:
            results = result_lines(text, sweep.bench)
        except SweepError as error:
            point.verdict = f"no figure: {error}"
            return None
        found = outcome(results, status, out, sweep.bench, corner, sweep.cells, at=at, needed=[sweep.figure],
                        netlist=sweep.settings["netlist"])
        point.folder = found.folder
        if found.failure:
            point.verdict = "no figure: " + found.failure.replace("|", "/")
            return None
        point.figures = found.figures
        passed = float(found.figures[sweep.figure]) <= sweep.limit
        point.verdict = "pass" if passed else "fail"
        return passed

    return search(judge), points


@dataclass
class Method:
    """What sets one threshold sweep apart: its settings, its search and the words of its table."""
    name: str
    keys: tuple
    search: Callable        # search(judge, settings) -> Bracket
    value_text: Callable    # a value as sent with --at and printed back
    facts: Callable         # facts(deck) -> what the table takes from the bench's deck
    write: Callable         # write(table, settings path, sweep, facts, results)
    summary: Callable       # summary(bracket) -> a line of the log


def run_sweep(method, out, settings_path, table):
    """The sweep at every corner and its table; 2 for bad settings, 1 where a run gave no figure, 0 otherwise."""
    try:
        sweep = read_sweep(settings_path, method.keys, out)
        facts = method.facts(bench_deck(sweep.settings["config"], sweep.bench))
    except (KeyError, ValueError, SweepError) as error:
        print(f"{method.name}: {settings_path}: {error}", file=sys.stderr)
        return 2

    results = {}
    for corner in sweep.settings["corners"]:
        results[corner] = corner_search(sweep, corner, lambda judge: method.search(judge, sweep.settings),
                                        method.value_text)
    method.write(table, settings_path, sweep, facts, results)

    for corner, (found, _) in results.items():
        print(f"{method.name} {corner}: {method.summary(found)}")
    failed = [corner for corner, (found, _) in results.items() if found.failed]
    if failed:
        print(f"{method.name}: a run gave no figure at {', '.join(failed)}; see {table}", file=sys.stderr)
        return 1
    return 0


def netlist_words(netlist):
    return "the extracted cells" if netlist == "extracted" else "the schematic"


def bracket_status(found, unmet, every):
    """The summary word of one corner's bracket, given the texts for a failing and for a passing far end."""
    if found.failed:
        return "search stopped: a run gave no figure"
    if found.passing is None:
        return unmet
    if found.failing is None:
        return every
    return "found"


def points_table(results, heading, value_text, figures):
    """The Markdown table of every point tried, in the order tried, with the figures named."""
    lines = [f"| Corner | Step | {heading} | " + " | ".join(figures) + " | Result | Run |",
             f"|--------|------|{'-' * (len(heading) + 2)}|" + "|".join("-" * (len(name) + 2) for name in figures)
             + "|--------|-----|"]
    for corner, (_, points) in results.items():
        for point in points:
            run = shown(point.folder) if point.folder else ""
            values = " | ".join(point.figures.get(name, "") for name in figures)
            lines.append(f"| {corner} | {point.step} | {value_text(point.value)} | {values} | {point.verdict} | {run} |")
    return lines


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ------------------------------------------------------------------
# generated configurations
# ------------------------------------------------------------------
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return json.dumps(str(value))


def stretch_rows(config, renamed, with_samples=True):
    """The configuration's rows on the benches of renamed, as stretch rows on their new names.

    renamed maps a bench to (its new name, the new name of a row given the
    row's own). The rows gate nothing, but signoff needs their reasons where
    a deck ignores {vdd}.
    """
    lines = []
    for row in entries(config, "spec"):
        bench, _, figure = row["figure"].partition(".")
        if bench not in renamed or ("samples" in row and not with_samples):
            continue
        new_bench, row_name = renamed[bench]
        lines += ["", "[[spec]]", f"name = {toml_value(row_name(row['name']))}",
                  f"figure = {toml_value(new_bench + '.' + figure)}", "stretch = true"]
        for key, value in row.items():
            if key not in ("name", "figure", "stretch"):
                lines.append(f"{key} = {toml_value(value)}")
    return lines


# ------------------------------------------------------------------
# variant tops
# ------------------------------------------------------------------
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def instance_model(line):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2 or not words[0].lower().startswith("x"):
        return None
    return words[-1]


def top_with_units(text, cell, units, folder, circuits, writer):
    """A top's text with `units` instances of the cell, its includes taken from folder, and its own count.

    The top's instances of the cell must be one block of lines with the same
    nodes. A comment that counts them is changed to the new count.
    """
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if instance_model(line) == cell]
    if not rows:
        raise SweepError(f"the top has no instance of {cell}")
    if rows != list(range(rows[0], rows[-1] + 1)):
        raise SweepError(f"the instances of {cell} in the top are not one block")
    if len({lines[index].split(maxsplit=1)[1].strip() for index in rows}) != 1:
        raise SweepError(f"the instances of {cell} in the top do not share their nodes")
    count = len(rows)
    first = lines[rows[0]].split()
    prefix = first[0].rstrip("0123456789")
    spacing = lines[rows[0]][len(first[0]):]
    array = [f"{prefix}{number:02d}{spacing}" for number in range(1, units + 1)]

    out = []
    for index, line in enumerate(lines):
        if index == rows[0]:
            out += array
            continue
        if index in rows:
            continue
        match = INCLUDE.match(line.strip())
        if match:
            target = Path(os.path.relpath(circuits / match[1], folder))
            out.append(f".include {target.as_posix()}")
            continue
        if line.startswith("*") and f"{count} units" in line:
            line = line.replace(f"{count} units", f"{units} units")
        out.append(line)
    banner = [f"* Generated by {writer} from the top with {units} units of {cell}; not edited."]
    return "\n".join(banner + out) + "\n", count

