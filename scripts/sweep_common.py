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
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.-]+)(?P<at>(?: [\w.]+=\S+)*): (?P<rest>.*)$")
ITEM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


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


def spec_row(config, name):
    rows = [row for row in entries(config, "spec") if row["name"] == name]
    if len(rows) != 1:
        raise SweepError(f"{config}: {len(rows)} rows named {name}")
    return rows[0]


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

