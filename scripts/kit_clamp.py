#!/usr/bin/env python3
# ------------------------------------------------------------------
# kit_clamp.py   the kit's rail clamp beside fujclamp
# ------------------------------------------------------------------
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import klayout.db

from kit_netlist import PAD_CELL, KitError, kit_clamp, variant_deck
from sweep_common import ROOT, SweepError, configurations, drawn_cells, entries, netlist_of, result_lines, shown, toml_value
from sweep_common import stretch_rows as common_stretch_rows

CONFIG = "signoff/fujclamp.toml"
TOP = ROOT / "circuits" / "fujclamp.sp"
OUT = ROOT / "build" / "kit_clamp"
KIT_IO = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io"
KIT_NETLIST = KIT_IO + "/spice/sg13g2_io.spi"
KIT_GDS = KIT_IO + "/gds/sg13g2_io.gds"
BENCHES = ("idle", "hbm", "overshoot", "turnon")
KIT_PREFIX = "kit_"
CLAMPS = ("fujclamp", "kit")
TURNONS_PER_S = 100

# (bench, figure, words, unit) of each table, in order
DISCHARGE = [
    ("hbm", "peak_v", "peak rail at 1.5 kV", "V"),
    ("hbm", "peak_v_c100", "peak rail at 1.5 kV, 100 pF on the rail", "V"),
    ("hbm", "gate_t90_ns", "gate above 90% of the rail", "ns"),
    ("hbm", "gate_ratio_300ns", "gate over rail at 300 ns", ""),
]
STANDBY = [
    ("idle", "idd_na", "supply current", "nA"),
]
OVERSHOOT = [
    ("overshoot", "switch_pulse_ma", "switch current during the overshoot", "mA"),
    ("overshoot", "gate_swings", "falling gate crossings during the overshoot", ""),
    ("overshoot", "rail_peak_v", "rail peak, leading edge included", "V"),
    ("overshoot", "rail_max_v", "rail maximum from 20 ns after the leading edge", "V"),
    ("overshoot", "switch_late_ua", "switch current 2 to 4 us after the overshoot", "uA"),
    ("overshoot", "gate_after_pulse_us", "gate above half the rail after the overshoot ends", "us"),
]
TURNON = [
    ("turnon", "release_us", "clamp released after the step", "us"),
    ("turnon", "charge_nc", "charge drawn from the supply", "nC"),
    ("turnon", "energy_nj", "energy drawn from the supply", "nJ"),
    ("turnon", "clamp_charge_nc", "clamp's own charge", "nC"),
    ("turnon", "clamp_energy_nj", "clamp's own energy", "nJ"),
    ("turnon", "switch_late_ua", "switch current 9 to 19 us after the step", "uA"),
]
FIGURES = DISCHARGE + STANDBY + OVERSHOOT + TURNON
COUNTS = {"gate_swings"}


class RunError(Exception):
    pass


@dataclass
class Result:
    """One bench at one corner for one clamp: its figures, or why it gave none."""
    figures: dict
    failure: str
    folder: Path


# ------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------
def expanded(path):
    if "PDK_ROOT" not in os.environ:
        raise RunError("PDK_ROOT is not set")
    return Path(os.path.expandvars(path))


def bench_entries(config, names, prefix, write_deck):
    """[[bench]] lines for the named benches of a configuration, renamed with the prefix, on the decks written."""
    benches = {bench["name"]: bench for bench in entries(config, "bench")}
    lines = []
    for name in names:
        bench = benches.get(name)
        if bench is None or "deck" not in bench:
            raise RunError(f"{config}: no deck bench {name}")
        deck = write_deck(name, ROOT / bench["deck"])
        lines += ["", "[[bench]]", f'name = "{prefix}{name}"', f"deck = {toml_value(shown(deck))}"]
        for key, value in bench.items():
            if key not in ("name", "deck"):
                lines.append(f"{key} = {toml_value(value)}")
    return lines


def stretch_rows(config, names, prefix):
    """The configuration's rows on the named benches, renamed with the prefix, as stretch rows."""
    return common_stretch_rows(config, {name: (prefix + name, lambda row, prefix=prefix: prefix + row)
                                        for name in names})


def write_inputs():
    """The kit clamp's netlist, the variant decks and the configuration that runs both clamps."""
    OUT.mkdir(parents=True, exist_ok=True)
    kit = kit_clamp(expanded(KIT_NETLIST), KIT_NETLIST)
    (OUT / "kit_clamp.sp").write_text(kit.text)

    def write_deck(name, source):
        deck = OUT / f"{name}.sp"
        deck.write_text(variant_deck(source.read_text(), name, "kit_clamp.sp"))
        return deck

    lines = [
        "# ------------------------------------------------------------------",
        "# kit_clamp.toml   the clamp's benches with the kit's clamp, generated",
        "# ------------------------------------------------------------------",
        f'include = "{CONFIG}"',
        *bench_entries(CONFIG, BENCHES, KIT_PREFIX, write_deck),
    ]

    lines += stretch_rows(CONFIG, BENCHES, KIT_PREFIX)
    config = OUT / "kit_clamp.toml"
    config.write_text("\n".join(lines) + "\n")
    return kit, config


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
def simulate(config, corners):
    """Both clamps' benches at every corner in one signoff sim, two runs at a time."""
    out = OUT / "signoff"
    names = list(BENCHES) + [KIT_PREFIX + name for name in BENCHES]
    command = ["signoff", "sim", shown(config), *names, "--corner", ",".join(corners),
               "--samples", "0", "-j", "2", "--out", shown(out)]
    print("+ " + " ".join(command), flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    (OUT / "signoff.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout + done.stderr)
    return done.stdout, done.returncode, out, wall


def collect(text, status, out, corners, cells):
    """{(clamp, bench, corner): Result} of one signoff sim."""
    needed = {}
    for bench, figure, _, _ in FIGURES:
        needed.setdefault(bench, []).append(figure)
    found = {}
    for clamp in CLAMPS:
        for bench in BENCHES:
            name = bench if clamp == "fujclamp" else KIT_PREFIX + bench
            try:
                lines = result_lines(text, name)
            except SweepError as error:
                lines = {(corner, ""): str(error) for corner in corners}
            for corner in corners:
                folder = out / "spec" / name / corner
                line = lines.get((corner, ""))
                if line is None:
                    failure = f"no result line from signoff sim (exit {status})"
                elif isinstance(line, str):
                    failure = line
                else:
                    missing = [figure for figure in needed[bench] if figure not in line]
                    failure = f"no {', '.join(missing)} in the result line" if missing else ""
                if not failure and clamp == "fujclamp":
                    netlist = netlist_of(folder, cells)
                    if netlist != "extracted":
                        failure = f"figures from {netlist} cells, not the extracted ones"
                failure = failure.replace("|", "/")
                figures = {} if failure else {key: float(value) for key, value in line.items()}
                found[(clamp, bench, corner)] = Result(figures, failure, folder)
    return found


# ------------------------------------------------------------------
# areas
# ------------------------------------------------------------------
def box_um(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise RunError(f"no cell {name} in the GDS")
    box = cell.dbbox()
    if box.empty():
        raise RunError(f"cell {name} is empty")
    return box.width(), box.height()


def kit_areas(parts, pad_cell=PAD_CELL):
    """(name, width, height, count) of the pad cell's clamp parts and of the pad cell."""
    layout = klayout.db.Layout()
    layout.read(str(expanded(KIT_GDS)))
    rows = [(name, *box_um(layout, name), 1) for name in parts]
    return rows, (pad_cell, *box_um(layout, pad_cell), 1)


def top_counts(cells, top=TOP):
    """Instances of each listed cell in the top's netlist."""
    counts = {cell: 0 for cell in cells}
    for line in Path(top).read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1] in counts:
            counts[words[-1]] += 1
    return counts


def fujclamp_areas():
    """(name, width, height, count) of each drawn cell, and the top's cells that have no layout."""
    listed = [cell for data in configurations(CONFIG) for cell in data.get("library", {}).get("cells", [])]
    drawn = drawn_cells(CONFIG)
    counts = top_counts(set(listed) | set(drawn))
    rows = []
    for name in drawn:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.is_file():
            raise RunError(f"{shown(path)}: no GDS; run make gds")
        layout = klayout.db.Layout()
        layout.read(str(path))
        rows.append((name, *box_um(layout, name), counts[name]))
    undrawn = [name for name in listed if name not in drawn and counts.get(name)]
    return rows, undrawn


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
def number(value, count=False):
    """Three significant figures, with thousands separated; a count as a whole number."""
    if count or value == 0:
        return str(round(value))
    rounded = float(f"{value:.3g}")
    if abs(rounded) >= 1000:
        return f"{rounded:,.0f}"
    return f"{value:#.3g}".rstrip(".")


def area(value):
    return f"{value:,.0f}"


def cell(results, clamp, bench, corner, figure):
    result = results[(clamp, bench, corner)]
    if result.failure:
        return f"no figure: {result.failure}"
    return number(result.figures[figure], count=figure in COUNTS)


def figure_table(results, corners, rows):
    lines = ["| Figure | Unit | Clamp | " + " | ".join(corners) + " |",
             "|--------|------|-------|" + "|".join("-" * (len(corner) + 2) for corner in corners) + "|"]
    for bench, figure, words, unit in rows:
        for clamp in CLAMPS:
            values = [cell(results, clamp, bench, corner, figure) for corner in corners]
            lines.append(f"| {words} | {unit} | {clamp} | " + " | ".join(values) + " |")
    return lines


def cost_table(results, corners):
    """Average current of 100 turn-ons a second against the standby leakage."""
    lines = ["| Clamp | Corner | From the supply (uA) | Clamp's own (uA) | Standby leakage (nA) | Own over leakage |",
             "|-------|--------|----------------------|------------------|----------------------|------------------|"]
    for clamp in CLAMPS:
        for corner in corners:
            turnon, idle = results[(clamp, "turnon", corner)], results[(clamp, "idle", corner)]
            if turnon.failure or idle.failure:
                reason = turnon.failure or idle.failure
                lines.append(f"| {clamp} | {corner} | no figure: {reason} | | | |")
                continue
            supply_ua = turnon.figures["charge_nc"] * TURNONS_PER_S * 1e-3
            own_ua = turnon.figures["clamp_charge_nc"] * TURNONS_PER_S * 1e-3
            leakage_na = idle.figures["idd_na"]
            lines.append(f"| {clamp} | {corner} | {number(supply_ua)} | {number(own_ua)} | {number(leakage_na)} | "
                         f"{number(own_ua * 1e3 / leakage_na)} |")
    return lines


def area_table(fujclamp_rows, undrawn, kit_rows, pad):
    lines = ["| Clamp | Cell | Size (um) | Area (um2) | Count | Total (um2) |",
             "|-------|------|-----------|------------|-------|-------------|"]
    for clamp, rows in (("fujclamp", fujclamp_rows), ("kit", kit_rows)):
        total = 0.0
        for name, width, height, count in rows:
            total += width * height * count
            lines.append(f"| {clamp} | {name} | {width:.1f} x {height:.1f} | {area(width * height)} | {count} | "
                         f"{area(width * height * count)} |")
        for name in undrawn if clamp == "fujclamp" else []:
            lines.append(f"| {clamp} | {name} | not drawn | | | |")
        lines.append(f"| {clamp} | all {'drawn cells' if clamp == 'fujclamp' else 'clamp parts'} | | | | "
                     f"{area(total)}{' and the undrawn cells' if clamp == 'fujclamp' and undrawn else ''} |")
    name, width, height, _ = pad
    lines.append(f"| kit | {name}, whole pad cell | {width:.1f} x {height:.1f} | {area(width * height)} | 1 | "
                 f"{area(width * height)} |")
    return lines


def write_table(path, results, corners, kit, areas, run):
    fujclamp_rows, undrawn, kit_rows, pad = areas
    failed = sorted({(clamp, bench, corner) for (clamp, bench, corner), result in results.items() if result.failure})
    lines = [
        "# Comparison with the kit's rail clamp",
        "",
        f"The kit's own 3.3 V rail clamp is the clamp of cell {PAD_CELL} in the kit's IO library, made of "
        f"{', '.join(kit.parts)}. An rppd RC drives an inverter, which drives {kit.switch_devices} sg13_hv_nmos "
        f"switch devices of L {kit.switch_length_um:g} um, {kit.switch_width_um:.0f} um in all. "
        "It has no diode string and no hold. "
        "It is simulated from the kit's schematic netlist, with no bus resistance, since it sits in its own "
        "pad cell. fujclamp is simulated on its drawn cells' folded extractions in the schematic top, "
        "as in its sign-off.",
        "",
        f"The copy of the kit's netlist leaves out {', '.join(kit.antennas)}, because the kit's antenna diode "
        "makes a discharge transient crawl. It brings the switch's sources out to a port of their own, so that "
        "the benches measure the switch current. Each bench of the kit clamp is the project's own deck with the "
        "kit clamp in place of each fujclamp instance, so the stimulus is the same.",
        "",
        "This file is generated by `make kit-clamp` (scripts/kit_clamp.py) and is not edited by hand. "
        f"Both clamps ran in one `signoff sim` of {run['command_config']} at the corners of {CONFIG}, "
        f"started {run['started']} and finished in {run['wall_min']:.1f} min, with the runs in "
        f"{shown(run['out'])}.",
        "",
        "## 1 Discharge",
        "",
        "The hbm bench drives 1.5 kV through 1.5 kOhm and 100 pF into the unpowered rail. "
        "fujclamp's peak rail is the higher of its copies with and without the vertical PNP estimates, and its "
        "copy with 100 pF on the rail keeps the estimates. The kit clamp's copies are all the same. "
        "The table gives the figures at each corner.",
        "",
        *figure_table(results, corners, DISCHARGE),
        "",
        "## 2 Standby",
        "",
        "The idle bench gives the supply current of the powered clamp at the corner supply, "
        "averaged over the last millisecond of a 5 ms run.",
        "",
        *figure_table(results, corners, STANDBY),
        "",
        "## 3 Powered overshoot",
        "",
        "The overshoot bench takes the rail from 3.3 to 8 V for 400 ns through 10 Ohm. Its figures are listed below.",
        "",
        *figure_table(results, corners, OVERSHOOT),
        "",
        "## 4 Power-gate turn-on",
        "",
        "The turnon bench steps the supply to the corner supply in 100 ns through 20 Ohm into 100 pF. "
        "Charge and energy are taken over 19 us from the start of the step. The clamp's own part is what "
        "flows into the clamp, less its settled current (its average from 9 to 19 us after the step). "
        "The table gives the figures of one turn-on.",
        "",
        *figure_table(results, corners, TURNON),
        "",
        f"At {TURNONS_PER_S} turn-ons a second the charge of one turn-on becomes an average current. "
        "The table sets the clamp's own part against its standby leakage at the same corner, "
        "from the idle bench.",
        "",
        *cost_table(results, corners),
        "",
        "## 5 Area",
        "",
        "The areas are the cells' bounding boxes in their GDS: fujclamp's drawn cells as built by `make gds`, "
        f"counted from the top's netlist, and the kit's from {KIT_GDS}. fujclamp's buses between its cells "
        "are not drawn.",
        "",
        *area_table(fujclamp_rows, undrawn, kit_rows, pad),
        "",
    ]
    if failed:
        lines += ["## 6 Runs without a figure", "",
                  "These runs gave no figure. Their folders hold the deck and the log.", "",
                  "| Clamp | Bench | Corner | Reason | Run |", "|-------|-------|--------|--------|-----|"]
        for clamp, bench, corner in failed:
            result = results[(clamp, bench, corner)]
            lines.append(f"| {clamp} | {bench} | {corner} | {result.failure} | {shown(result.folder)} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return failed


def main(table):
    try:
        kit, config = write_inputs()
        corners = [corner["name"] for corner in entries(CONFIG, "corner")]
        cells = drawn_cells(CONFIG)
        fujclamp_rows, undrawn = fujclamp_areas()
        kit_rows, pad = kit_areas(kit.parts)
    except (OSError, KitError, RunError, SweepError) as error:
        print(f"kit_clamp: {error}", file=sys.stderr)
        return 2
    if not corners:
        print(f"kit_clamp: {CONFIG} has no corner", file=sys.stderr)
        return 2

    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text, status, out, wall = simulate(config, corners)
    results = collect(text, status, out, corners, cells)
    run = {"command_config": shown(config), "started": started, "wall_min": wall / 60, "out": out}
    failed = write_table(table, results, corners, kit, (fujclamp_rows, undrawn, kit_rows, pad), run)

    print(f"kit_clamp: {len(results) - len(failed)} of {len(results)} runs gave figures in {wall / 60:.1f} min, "
          f"written to {table}")
    if failed:
        print(f"kit_clamp: no figure from {', '.join('/'.join(key) for key in failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_clamp.py TABLE.md")
    sys.exit(main(sys.argv[1]))
