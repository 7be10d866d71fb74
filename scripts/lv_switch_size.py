#!/usr/bin/env python3
# ------------------------------------------------------------------
# lv_switch_size.py   LV switch unit count: discharge, leakage, unit
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from sweep_common import (INCLUDE, ROOT, SweepError, entries, library_cells, outcome, result_lines, shown, simulate,
                          toml_value, top_with_units)
from sweep_common import stretch_rows as common_stretch_rows

OUT = ROOT / "build" / "lv_switch_size"
SETTINGS = ("config", "top", "cell", "units", "discharge_corners", "leakage_corners", "drain_stop", "drain_step")
HBM = "hbm"
IDLE = "idle"
UNIT = "unit_dc"
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")

# figures that each bench must print
POINT = ("ids_a", "vgs_v", "vds_v", "diode_v", "source_v", "rail_v", "ns")
HBM_FIGURES = ("peak_v", "gate_t90_ns", "gate_t90_inner_ns",
               *[f"point_{name}{case}" for case in ("", "_nopnp") for name in POINT])
IDLE_FIGURES = ("idd_na", "switch_na")

# Probes of the switch in both copies of the hbm bench's clamp, for the
# operating point at the discharge peak.
PROBES = """
* switch operating point, for scripts/lv_switch_point.py
let sw_rail     = v(xdut.rail)
let sw_gate     = v(xdut.g)
let sw_drain    = v(xdut.n1)
let sw_source   = v(xdut.src)
let sw_rail_b   = v(xbare.rail)
let sw_gate_b   = v(xbare.g)
let sw_drain_b  = v(xbare.n1)
let sw_source_b = v(xbare.src)
wrdata switch.dat isw sw_rail sw_gate sw_drain sw_source isw_b sw_rail_b sw_gate_b sw_drain_b sw_source_b
"""


class SizeError(Exception):
    pass


@dataclass
class Run:
    """One bench at one corner: its figures as numbers, or why it gave none."""
    figures: dict
    failure: str
    folder: Path | None


# ------------------------------------------------------------------
# variants
# ------------------------------------------------------------------
def variant_top(text, cell, units, folder, circuits):
    """The top's text with `units` instances of the cell, and the top's own count."""
    try:
        return top_with_units(text, cell, units, folder, circuits, "scripts/lv_switch_size.py")
    except SweepError as error:
        raise SizeError(str(error)) from None


def variant_deck(text, bench, top_name, probes=""):
    """A bench deck that includes the variant top, with extra probes before .endc."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SizeError(f"{bench}: no title line")
    out = [lines[0] + ", generated with a variant switch count"]
    includes = ends = 0
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and Path(match[1]).name == "fujclamp_lv.sp":
            out.append(f".include {top_name}")
            includes += 1
            continue
        if line.strip().lower() == ".endc":
            out += probes.strip("\n").splitlines() if probes else []
            ends += 1
        out.append(line)
    if includes != 1:
        raise SizeError(f"{bench}: {includes} includes of the top, not one")
    if ends != 1:
        raise SizeError(f"{bench}: {ends} .endc lines, not one")
    return "\n".join(out) + "\n"


def unit_width_um(path, cell):
    widths = [float(match[1]) for match in WIDTH.finditer(Path(path).read_text())]
    if len(widths) != 1:
        raise SizeError(f"{shown(path)}: {len(widths)} device widths in {cell}, not one")
    return widths[0]


def unit_deck(cell, circuits, folder, corner, drive, currents, stop, step):
    """One switch unit at the clamp's drive, drain swept: source grounded, source lifted, gate on the drain."""
    include = Path(os.path.relpath(circuits / f"{cell}.sp", folder)).as_posix()
    vgs, source, diode = drive["vgs"], drive["source"], drive["diode"]
    lines = [
        f"* unit_dc bench: one switch unit at the gate drive of the hbm bench, {corner}; generated",
        "* ------------------------------------------------------------------",
        "* Written by scripts/lv_switch_size.py. The gate drive, source level and",
        "* diode drop are those of the top's switch at its peak current in the",
        "* hbm bench.",
        "* ------------------------------------------------------------------",
        "",
        f".include {include}",
        "",
        "* gate fixed, source on the substrate",
        "vdrain   d      0    0",
        "vsense   d      dg   0",
        f"vgate_g  gg     0    {vgs:.6g}",
        f"xground  dg     gg   0    0    {cell}",
        "",
        "* gate fixed, source lifted to the source bus level as in the clamp",
        f"vsource  s      0    {source:.6g}",
        f"vgate_l  gl     s    {vgs:.6g}",
        f"vlift    d      dl   {-source:.6g}",
        f"xlifted  dl     gl   s    0    {cell}",
        "",
        "* source lifted, gate one diode drop above the drain as in the clamp",
        f"vlift_f  d      df   {-source:.6g}",
        f"vgate_f  gf     df   {diode:.6g}",
        f"xfollow  df     gf   s    0    {cell}",
        "",
        ".control",
        f"dc vdrain 0 {stop:g} {step:g}",
        "let ids_ground = i(vsense)",
        "let ids_lifted = i(vlift)",
        "let ids_follow = i(vlift_f)",
    ]
    for count, current in currents.items():
        lines.append(f"meas dc vds_u{count}_v when ids_lifted={current:.6g}")
        lines.append(f"meas dc vds_follow_u{count}_v when ids_follow={current:.6g}")
    lines += [
        "meas dc ids_ground_0v5_a find ids_ground at=0.5",
        "meas dc ids_lifted_0v5_a find ids_lifted at=0.5",
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata unit.dat ids_ground ids_lifted ids_follow",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_entry(name, deck, post=None, may_fail=()):
    lines = ["", "[[bench]]", f"name = {toml_value(name)}", f"deck = {toml_value(shown(deck))}"]
    if post:
        lines.append(f"post = {toml_value(post)}")
    if may_fail:
        lines.append("may_fail = [" + ", ".join(toml_value(item) for item in may_fail) + "]")
    return lines


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
def collect(text, status, out, bench, corners, cells, needed, optional=()):
    """{corner: Run} of one bench in one signoff sim, on the schematic cells."""
    try:
        lines = result_lines(text, bench, optional)
    except SweepError as error:
        return {corner: Run({}, str(error), None) for corner in corners}
    runs = {}
    for corner in corners:
        found = outcome(lines, status, out, bench, corner, cells, needed=needed, netlist="schematic")
        failure = found.failure.replace("|", "/")
        figures = {} if failure else {name: float(value) for name, value in found.figures.items()}
        runs[corner] = Run(figures, failure, found.folder)
    return runs


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
def worst(values, larger=True):
    """The worst of (key, value) pairs: the largest, or the smallest; a missing value is worst of all."""
    values = list(values)
    if not values:
        raise SizeError("no values to pick the worst from")
    missing = [key for key, value in values if value is None]
    if missing:
        return missing[0], None
    pick = max if larger else min
    return pick(values, key=lambda pair: pair[1])


def number(value, digits=3):
    if value is None or not math.isfinite(value):
        return "no figure"
    return f"{value:#.{digits}g}".rstrip(".")


def figure(runs, key, name, scale=1.0):
    run = runs.get(key)
    if run is None or run.failure or name not in run.figures:
        return None
    return run.figures[name] * scale


def unit_vds(unit, corner, name, stop):
    """A unit's drain voltage at a share; a run that gave figures but not this one never reached the share."""
    run = unit.get(corner)
    if run is None or run.failure:
        return "no figure"
    if name not in run.figures:
        return f"above {stop:g}"
    return number(run.figures[name])


def failures(runs):
    return [(key, run) for key, run in runs.items() if run.failure]


def write_table(path, settings, width_um, product, hbm, idle, unit, unit_inputs, run):
    units, corners, leak = settings["units"], settings["discharge_corners"], settings["leakage_corners"]
    lines = [
        "# LV switch size",
        "",
        f"The switch of fujclamp_lv is made of repeated units of {settings['cell']}, {width_um:g} um of "
        f"sg13_lv_nmos each, and the top has {product}. The tables give the clamp's figures with "
        f"{', '.join(str(count) for count in units[:-1])} and {units[-1]} units. Every figure is from the "
        "schematic, with the top's estimated bus resistances and wire loads and no extracted layout.",
        "",
        "This file is generated by `make lv-switch-size` (scripts/lv_switch_size.py with "
        "sweeps/lv_switch_size.toml) and is not edited by hand. For each count a copy of the top is written "
        f"under {shown(OUT)}, and the LV hbm and idle benches run on it through `signoff sim` of a "
        f"configuration that includes {settings['config']}. The sweep started {run['started']} and took "
        f"{run['wall_min']:.1f} min, with its runs in {shown(OUT)}.",
        "",
        "## 1 Discharge and standby",
        "",
        "The hbm bench drives 1.5 kV through 1.5 kOhm and 100 pF into the unpowered rail. The peak rail is "
        "the higher of the clamp's copies with and without the PNP estimates, and gate_t90 is the time from "
        "the rail's arming until the switch gate passes 90% of the pad voltage. The idle bench gives the supply "
        f"current at the {', '.join(leak)} corner and the switch's own share of it. "
        "The figures at each count are listed below.",
        "",
    ]
    head = (["Units", "Width (um)"] + [f"Peak rail {corner} (V)" for corner in corners]
            + [f"gate_t90 {corner} (ns)" for corner in corners])
    for corner in leak:
        head += [f"Supply {corner} (uA)", f"Switch {corner} (uA)"]
    lines += ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    for count in units:
        row = [str(count), f"{count * width_um:g}"]
        row += [number(figure(hbm, (count, corner), "peak_v")) for corner in corners]
        row += [number(figure(hbm, (count, corner), "gate_t90_ns")) for corner in corners]
        for corner in leak:
            row += [number(figure(idle, (count, corner), "idd_na", 1e-3)),
                    number(figure(idle, (count, corner), "switch_na", 1e-3))]
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "The hbm bench times the gate against the pad, which stands the rail bus's drop above the rail "
              "that drives the gate. Near the current peak that drop keeps the gate below 90% of the pad even "
              "where the gate follows its own rail, so the same rise timed against the rail behind the rail bus "
              "is given beside the bench's figure. The worst figures over the corners at each count are listed "
              "below.", "",
              "| Units | Worst peak rail (V) | Corner | Worst gate_t90 (ns) | Corner | "
              "Worst gate_t90 to the inner rail (ns) | Corner |",
              "|---|---|---|---|---|---|---|"]
    for count in units:
        row = [str(count)]
        for name in ("peak_v", "gate_t90_ns", "gate_t90_inner_ns"):
            corner, value = worst((corner, figure(hbm, (count, corner), name)) for corner in corners)
            row += [number(value), corner]
        lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        "## 2 Switch operating point",
        "",
        "The switch's gate is driven from the rail behind the rail bus, and its source sits on the source bus, "
        "so its gate-source voltage is the diode's drop plus its own drain-source voltage. The table gives "
        "the switch current and its voltages at the instant of the largest switch current in the hbm bench, "
        "in the copy of the clamp without the PNP estimates, which carries the whole discharge through the "
        "switch and sets the peak rail. The inner rail is the rail behind the rail bus, and the diode's drop is "
        "the inner rail less the switch's drain. The copy with the estimates is listed after it.",
        "",
        "| Units | Corner | Switch current (A) | Per unit (mA) | Vgs (V) | Vds (V) | Diode (V) | Source bus (V) | "
        "Inner rail (V) | Time (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for suffix, words in (("_nopnp", "without"), ("", "with")):
        if suffix == "":
            lines += ["", "With the PNP estimates the switch operating point is as follows.", "",
                      "| Units | Corner | Switch current (A) | Per unit (mA) | Vgs (V) | Vds (V) | Diode (V) | "
                      "Source bus (V) | Inner rail (V) | Time (ns) |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
        for count in units:
            for corner in corners:
                run = hbm[(count, corner)]
                if run.failure:
                    lines.append(f"| {count} | {corner} | no figure: {run.failure} | | | | | | | |")
                    continue
                ids = figure(hbm, (count, corner), "point_ids_a" + suffix)
                values = [number(ids), number(ids * 1e3 / count)]
                values += [number(figure(hbm, (count, corner), f"point_{name}{suffix}"))
                           for name in POINT[1:]]
                lines.append(f"| {count} | {corner} | " + " | ".join(values) + " |")

    lines += [
        "",
        "## 3 One switch unit",
        "",
        f"The unit_dc bench sweeps the drain of one unit at the drive of the top's {product}-unit switch at its "
        "peak current (section 2, without the PNP estimates), in three copies: gate fixed at that gate-source "
        "voltage with the source on the substrate, the same with the source lifted to the source bus level, "
        "and with the source lifted and the gate one diode drop above the drain, as the clamp drives it. "
        "The drive taken from the hbm bench and each copy's current at a drain-source voltage of 0.5 V are "
        "listed below.",
        "",
        "| Corner | Vgs (V) | Diode (V) | Source bus (V) | Switch current (A) | At 0.5 V, source grounded (mA) | "
        "At 0.5 V, source lifted (mA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        inputs, run = unit_inputs.get(corner), unit.get(corner)
        if inputs is None or run is None or run.failure:
            reason = run.failure if run is not None else "no operating point from the hbm bench"
            lines.append(f"| {corner} | no figure: {reason} | | | | | |")
            continue
        row = [corner, number(inputs["vgs"]), number(inputs["diode"]), number(inputs["source"]),
               number(inputs["current"]), number(figure(unit, corner, "ids_ground_0v5_a", 1e3)),
               number(figure(unit, corner, "ids_lifted_0v5_a", 1e3))]
        lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        f"The drain-source voltage at which one unit carries the {product}-unit switch's peak current shared over "
        "each count is compared below with the switch's own drain-source voltage in each count's hbm run, "
        "whose peak current may differ slightly from count to count. Both unit copies in it have the source lifted.",
        "",
        "| Corner | Drive | " + " | ".join(f"Vds, {count} units (V)" for count in units) + " |",
        "|---|---|" + "|".join("---" for _ in units) + "|",
    ]
    drives = (("hbm bench", None), ("gate fixed", "vds_u{}_v"), ("gate on the drain", "vds_follow_u{}_v"))
    for corner in corners:
        for words, name in drives:
            if name is None:
                values = [number(figure(hbm, (count, corner), "point_vds_v_nopnp")) for count in units]
            else:
                values = [unit_vds(unit, corner, name.format(count), settings["drain_stop"]) for count in units]
            lines.append(f"| {corner} | {words} | " + " | ".join(values) + " |")

    failed = failures(hbm) + failures(idle) + failures(unit)
    if failed:
        lines += ["", "## 4 Runs without figures", "", "These runs gave no figure.", "",
                  "| Run | Reason |", "|---|---|"]
        lines += [f"| {key} | {run.failure} |" for key, run in failed]
    Path(path).write_text("\n".join(lines) + "\n")
    return failed


# ------------------------------------------------------------------
# sweep
# ------------------------------------------------------------------
def read_settings(path):
    with Path(path).open("rb") as handle:
        settings = tomllib.load(handle)
    missing = [key for key in SETTINGS if key not in settings]
    if missing:
        raise SizeError(f"{path}: no {', '.join(missing)}")
    if sorted(set(settings["units"])) != settings["units"] or not all(
            isinstance(count, int) and count > 0 for count in settings["units"]):
        raise SizeError(f"{path}: units must be rising whole numbers")
    return settings


def stretch_rows(config, bench, variant):
    """The bench's rows on the variant, as stretch rows that gate nothing."""
    return common_stretch_rows(config, {bench: (variant, lambda row: f"{row}_{variant}")}, with_samples=False)


def write_variants(settings, config_path):
    """Variant tops and decks under OUT, and the configuration that runs them; returns the top's count."""
    top = ROOT / settings["top"]
    circuits = top.parent
    benches = {bench["name"]: bench for bench in entries(settings["config"], "bench")}
    lines = ["# ------------------------------------------------------------------",
             "# lv_switch_size.toml   the LV benches on variant switch counts, generated",
             "# ------------------------------------------------------------------",
             f"include = {toml_value(settings['config'])}"]
    product = None
    for count in settings["units"]:
        folder = OUT / f"u{count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        text, product = variant_top(top.read_text(), settings["cell"], count, folder, circuits)
        (folder / top.name).write_text(text)
        for bench, probes, post in ((HBM, PROBES, "python3 scripts/lv_switch_point.py"), (IDLE, "", None)):
            if bench not in benches or "deck" not in benches[bench]:
                raise SizeError(f"{settings['config']}: no deck bench {bench}")
            deck = folder / f"{bench}.sp"
            deck.write_text(variant_deck((ROOT / benches[bench]["deck"]).read_text(), bench, top.name, probes))
            command = benches[bench]["post"] + (f" && {post}" if post else "")
            lines += bench_entry(f"{bench}_u{count:02d}", deck, command)
            lines += stretch_rows(settings["config"], bench, f"{bench}_u{count:02d}")
    if product not in settings["units"]:
        raise SizeError(f"the top's {product} units are not among the counts swept")
    config_path.write_text("\n".join(lines) + "\n")
    return product


def fixed_gate(units):
    return [f"vds_u{count}_v" for count in units]


def write_unit_config(settings, config_path, corners):
    """The unit benches' configuration, written once their decks exist.

    A unit with its gate fixed saturates, and may never carry a count's
    share within the drain sweep, so those measures may fail.
    """
    lines = ["# ------------------------------------------------------------------",
             "# lv_switch_unit.toml   one LV switch unit at the clamp's drive, generated",
             "# ------------------------------------------------------------------",
             f"include = {toml_value(settings['config'])}"]
    for corner in corners:
        lines += bench_entry(f"{UNIT}_{corner}", OUT / f"{UNIT}_{corner}.sp", may_fail=fixed_gate(settings["units"]))
    config_path.write_text("\n".join(lines) + "\n")


def main(settings_path, table):
    try:
        settings = read_settings(settings_path)
        cells = library_cells(settings["config"])
        width_um = unit_width_um(ROOT / Path(settings["top"]).parent / f"{settings['cell']}.sp", settings["cell"])
        shutil.rmtree(OUT, ignore_errors=True)
        OUT.mkdir(parents=True)
        config = OUT / "lv_switch_size.toml"
        product = write_variants(settings, config)
    except (OSError, KeyError, tomllib.TOMLDecodeError, SweepError, SizeError) as error:
        print(f"lv_switch_size: {error}", file=sys.stderr)
        return 2

    units, corners, leak = settings["units"], settings["discharge_corners"], settings["leakage_corners"]
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    start = time.monotonic()
    hbm, idle = {}, {}
    names = [f"{HBM}_u{count:02d}" for count in units]
    out = OUT / "signoff_hbm"
    text, status = simulate(shown(config), names, corners, out, jobs=2)
    for count, name in zip(units, names):
        for corner, run in collect(text, status, out, name, corners, cells, HBM_FIGURES).items():
            hbm[(count, corner)] = run
    names = [f"{IDLE}_u{count:02d}" for count in units]
    out = OUT / "signoff_idle"
    text, status = simulate(shown(config), names, leak, out, jobs=2)
    for count, name in zip(units, names):
        for corner, run in collect(text, status, out, name, leak, cells, IDLE_FIGURES).items():
            idle[(count, corner)] = run

    # one unit at the top's own gate drive, corner by corner
    unit, unit_inputs = {}, {}
    circuits = (ROOT / settings["top"]).parent
    for corner in corners:
        source = hbm[(product, corner)]
        if source.failure:
            continue
        current = source.figures["point_ids_a_nopnp"]
        unit_inputs[corner] = {"vgs": source.figures["point_vgs_v_nopnp"],
                               "source": source.figures["point_source_v_nopnp"],
                               "diode": source.figures["point_diode_v_nopnp"], "current": current}
    shares = {count: 1.0 / count for count in units}
    for corner, inputs in unit_inputs.items():
        deck = OUT / f"{UNIT}_{corner}.sp"
        currents = {count: inputs["current"] * share for count, share in shares.items()}
        deck.write_text(unit_deck(settings["cell"], circuits, OUT, corner, inputs, currents,
                                  settings["drain_stop"], settings["drain_step"]))
    unit_config = OUT / "lv_switch_unit.toml"
    write_unit_config(settings, unit_config, list(unit_inputs))
    for corner in unit_inputs:
        name = f"{UNIT}_{corner}"
        out = OUT / f"signoff_{UNIT}_{corner}"
        text, status = simulate(shown(unit_config), [name], [corner], out)
        needed = [f"vds_follow_u{count}_v" for count in units] + ["ids_ground_0v5_a", "ids_lifted_0v5_a"]
        unit[corner] = collect(text, status, out, name, [corner], cells, needed, fixed_gate(units))[corner]

    run = {"started": started, "wall_min": (time.monotonic() - start) / 60}
    failed = write_table(table, settings, width_um, product, hbm, idle, unit, unit_inputs, run)
    if failed or len(unit) != len(corners):
        print(f"lv_switch_size: {len(failed)} runs gave no figure; see {table}", file=sys.stderr)
        return 1
    print(f"lv_switch_size: {len(hbm) + len(idle) + len(unit)} runs measured, written to {table}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lv_switch_size.py SETTINGS.toml TABLE.md")
    sys.exit(main(sys.argv[1], sys.argv[2]))
