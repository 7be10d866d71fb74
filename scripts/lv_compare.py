#!/usr/bin/env python3
# ------------------------------------------------------------------
# lv_compare.py   the 1.2 V clamp's switch, thick oxide and the kit's
# ------------------------------------------------------------------
import math
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import klayout.db

from kit_clamp import KIT_GDS, KIT_NETLIST, RunError, bench_entries, box_um, expanded, number, stretch_rows, top_counts
from kit_netlist import (CORE_NETS, CORE_PAD_CELL, PROBES, SWITCH_PREFIX, KitError, kit_clamp, read_subckts,
                         size_um, split_instance, variant_deck)
from sweep_common import (ROOT, Outcome, SweepError, configurations, entries, instance_model, outcome, result_lines,
                          shown, simulate, spec_row, top_with_units)

CONFIG = "signoff/fujclamp_lv.toml"
TOP_NAME = "fujclamp_lv"
TOP = ROOT / "circuits" / f"{TOP_NAME}.sp"
SWITCH_UNIT = "fujclamp_lv_switch_unit"
OUT = ROOT / "build" / "lv_compare"
WRITER = "scripts/lv_compare.py"
BENCHES = ("idle", "hbm")
PEAK = ("hbm", "peak_v")
CURRENT = ("idle", "idd_na")
PEAK_ROW = "peak_rail"
LEAKAGE_ROW = "leakage"
QUIESCENT_ROW = "quiescent"
CLAMPS = ("lv", "thick", "kit")
KIT_PREFIX = "kit_"

# thick-oxide variant
# 100 um units of 20 fingers, as the LV switch's, at the kit's shortest
# thick-oxide gate, which gives the most drive for its area.
THICK_CLAMP = "thick_clamp"
THICK_UNIT = "thick_switch_unit"
THICK_DEVICE = "sg13_hv_nmos"
THICK_UNIT_UM = 100.0
THICK_FINGERS = 20
THICK_LENGTH_UM = 0.45
MOST_UNITS = 400
RESOLUTION = 0.05

# Switch unit in the form of the 3.3 V clamp's drawn one (its Magic
# script): fingers at a pitch of L + 0.38 um, 0.3 um more active, 3.2 um of
# cell beyond the active area at either side, and 9.6 um of drain strap,
# gate strap, source strap and ring beside the fingers.
FINGER_SPACE_UM = 0.38
ACTIVE_EXTRA_UM = 0.3
SIDE_UM = 3.2
STRAPS_UM = 9.6


@dataclass
class Switch:
    """A clamp's discharge switch: its devices and its area."""
    device: str
    width_um: float
    length_um: float
    area_um2: float
    area_kind: str

    @property
    def gate_um2(self):
        return self.width_um * self.length_um


@dataclass
class Step:
    """One width of the thick-oxide search, with the outcome at each corner."""
    units: int
    runs: dict

    def failure(self):
        failed = [f"{corner}: {found.failure}" for corner, found in self.runs.items() if found.failure]
        return "; ".join(failed)

    def worst(self):
        return worst_peak({corner: found.figures[PEAK[1]] for corner, found in self.runs.items()})


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------
def figure(found, name):
    """A figure of a run as a finite number; a run without it is an error, never a zero."""
    if found.failure:
        raise RunError(found.failure)
    text = found.figures.get(name)
    if text is None:
        raise RunError(f"no {name} in the result line")
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{name}={text} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name}={text} is not a number")
    return value


def worst_peak(peaks):
    """(corner, peak) of the highest peak rail over the corners."""
    if not peaks:
        raise RunError("no corner to pick the worst peak from")
    corner = max(peaks, key=lambda name: float(peaks[name]))
    return corner, float(peaks[corner])


def collect(text, status, out, corners, runs, cells):
    """{(clamp, bench, corner): Outcome} of one signoff sim, each needing its figure on schematic cells."""
    needed = {PEAK[0]: [PEAK[1]], CURRENT[0]: [CURRENT[1]]}
    found = {}
    for (clamp, bench), name in runs.items():
        try:
            lines = result_lines(text, name)
        except SweepError as error:
            for corner in corners:
                found[(clamp, bench, corner)] = Outcome({}, str(error), "unknown", out / "spec" / name / corner)
            continue
        for corner in corners:
            result = outcome(lines, status, out, name, corner, cells, needed=needed[bench],
                             netlist="schematic")
            if not result.failure:
                try:
                    figure(result, needed[bench][0])
                except RunError as error:
                    result = Outcome({}, str(error), result.netlist, result.folder)
            result.failure = result.failure.replace("|", "/")
            found[(clamp, bench, corner)] = result
    return found


# ------------------------------------------------------------------
# width search
# ------------------------------------------------------------------
def search(worst_of, start, target, limit, most=MOST_UNITS, resolution=RESOLUTION):
    """(units, aim, {units: worst peak}) of the thick-oxide width search.

    worst_of(units) gives the worst corner's peak. The count is doubled from
    the start until the peak meets the target or rises again. The fewest
    units that meet the target are then found by halving the gap, or else
    the fewest that meet the limit, or else the lowest peak."""
    tried = {}

    def peak(units):
        if units not in tried:
            tried[units] = worst_of(units)
        return tried[units]

    def close(low, high):
        return high - low <= max(1, math.floor(high * resolution))

    def fewest(bound):
        meeting = sorted(units for units in tried if tried[units] <= bound)
        if not meeting:
            return None
        high = meeting[0]
        while high > 1 and not any(units < high for units in tried):
            lower = max(1, high // 2)
            if peak(lower) > bound:
                break
            high = lower
        below = [units for units in tried if units < high]
        if not below:
            return high
        low = max(below)
        while not close(low, high):
            middle = (low + high) // 2
            if peak(middle) <= bound:
                high = middle
            else:
                low = middle
        return high

    # widen
    units = start
    peak(units)
    while units < most and peak(units) > target:
        wider = min(most, units * 2)
        rising = peak(wider) > peak(units)
        units = wider
        if rising:
            break

    while True:
        for aim, bound in (("lv", target), ("limit", limit)):
            chosen = fewest(bound)
            if chosen is not None:
                return chosen, aim, tried

        # lowest peak, refined between its neighbours
        best = min(tried, key=tried.get)
        trials = []
        lower = [units for units in tried if units < best]
        upper = [units for units in tried if units > best]
        if lower and not close(max(lower), best):
            trials.append((max(lower) + best) // 2)
        if upper and not close(best, min(upper)):
            trials.append((best + min(upper)) // 2)
        if not trials:
            return best, "lowest", tried
        for units in trials:
            peak(units)


# ------------------------------------------------------------------
# netlists and decks
# ------------------------------------------------------------------
def thick_clamp(top_text, units, include_from):
    """The top with its LV switch units replaced by thick-oxide units."""
    try:
        text, _ = top_with_units(top_text, SWITCH_UNIT, units, include_from, ROOT / "circuits", WRITER)
    except SweepError as error:
        raise RunError(f"{shown(TOP)}: {error}") from None
    statements = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"] and Path(words[1]).name == f"{SWITCH_UNIT}.sp":
            continue
        if words[:1] in ([".subckt"], [".ends"]) and words[1:2] == [TOP_NAME]:
            line = " ".join([words[0], THICK_CLAMP, *words[2:]])
        elif instance_model(line) == SWITCH_UNIT:
            line = line.rsplit(SWITCH_UNIT, 1)[0] + THICK_UNIT
        statements.append(line)
    if not any(line.split()[:2] == [".subckt", THICK_CLAMP] for line in statements):
        raise RunError(f"{shown(TOP)}: no subcircuit {TOP_NAME}")

    return "\n".join([
        "* ------------------------------------------------------------------",
        f"* thick_{units}.sp   {TOP_NAME} with a thick-oxide switch, generated",
        "* ------------------------------------------------------------------",
        f"* Written by {WRITER} from circuits/{TOP_NAME}.sp; never edited or committed.",
        f"* {units} units of {THICK_UNIT_UM:g} um of {THICK_DEVICE} at L {THICK_LENGTH_UM:g} um in place of the",
        f"* {SWITCH_UNIT} array; every other device is the top's.",
        "",
        f".subckt {THICK_UNIT} D G S SUB",
        f"xn  D G S SUB  {THICK_DEVICE}  w={THICK_UNIT_UM:g}u l={THICK_LENGTH_UM:g}u ng={THICK_FINGERS}",
        f".ends {THICK_UNIT}",
        "",
        *statements,
        "",
    ])


def unit_box_um(fingers, finger_um, length_um):
    """(width, height) of a switch unit drawn in the form of the 3.3 V clamp's."""
    width = fingers * (length_um + FINGER_SPACE_UM) + ACTIVE_EXTRA_UM + 2 * SIDE_UM
    return width, finger_um + STRAPS_UM


def lv_switch():
    """The LV clamp's switch from its unit's netlist and the top's count of units."""
    units = top_counts([SWITCH_UNIT], TOP)[SWITCH_UNIT]
    if units == 0:
        raise RunError(f"{shown(TOP)}: no {SWITCH_UNIT}")
    subckts = read_subckts(ROOT / "circuits" / f"{SWITCH_UNIT}.sp")
    if SWITCH_UNIT not in subckts or len(subckts[SWITCH_UNIT].lines) != 1:
        raise RunError(f"circuits/{SWITCH_UNIT}.sp: not one device")
    _, _, model, parameters = split_instance(subckts[SWITCH_UNIT].lines[0])
    width, length = size_um(parameters, "w"), size_um(parameters, "l")
    fingers = [int(word.split("=")[1]) for word in parameters if word.lower().startswith("ng=")]
    if len(fingers) != 1:
        raise RunError(f"circuits/{SWITCH_UNIT}.sp: no finger count")
    box = unit_box_um(fingers[0], width / fingers[0], length)
    return Switch(model, units * width, length, units * box[0] * box[1], "estimated")


def thick_switch(units):
    box = unit_box_um(THICK_FINGERS, THICK_UNIT_UM / THICK_FINGERS, THICK_LENGTH_UM)
    return Switch(THICK_DEVICE, units * THICK_UNIT_UM, THICK_LENGTH_UM, units * box[0] * box[1], "estimated")


def kit_switch(kit):
    """The kit clamp's switch, with its cell's drawn bounding box in the kit's GDS."""
    parts = [name for name in kit.parts if name.startswith(SWITCH_PREFIX)]
    layout = klayout.db.Layout()
    layout.read(str(expanded(KIT_GDS)))
    width, height = box_um(layout, parts[0])
    return Switch(THICK_DEVICE, kit.switch_width_um, kit.switch_length_um, width * height, f"drawn, {parts[0]}")


def deck_writer(folder, prefix, netlist, wrapper, title, probes=PROBES):
    """write_deck(name, source) for bench_entries: the bench with the other clamp, as folder/PREFIXNAME.sp."""
    def write_deck(name, source):
        deck = folder / f"{prefix}{name}.sp"
        deck.write_text(variant_deck(source.read_text(), name, netlist, top=TOP_NAME, wrapper=wrapper,
                                     title=title, writer=WRITER, source=shown(source), probes=probes))
        return deck
    return write_deck


class Inputs:
    """The generated netlists, decks and the configuration that runs them."""

    def __init__(self):
        OUT.mkdir(parents=True, exist_ok=True)
        self.kit = kit_clamp(expanded(KIT_NETLIST), KIT_NETLIST, pad_cell=CORE_PAD_CELL, nets=CORE_NETS,
                             writer=WRITER)
        (OUT / "kit_clamp.sp").write_text(self.kit.text)
        self.config = OUT / "lv_compare.toml"
        write_deck = deck_writer(OUT, KIT_PREFIX, "kit_clamp.sp", "kit_clamp", "the kit's core-supply clamp")
        self.entries = bench_entries(CONFIG, BENCHES, KIT_PREFIX, write_deck)
        self.entries += stretch_rows(CONFIG, BENCHES, KIT_PREFIX)
        self.write()

    def add_thick(self, units, benches):
        netlist = OUT / f"thick_{units}.sp"
        netlist.write_text(thick_clamp(TOP.read_text(), units, OUT))
        title = f"{units * THICK_UNIT_UM:g} um of thick-oxide switch"
        write_deck = deck_writer(OUT, f"thick_{units}_", netlist.name, THICK_CLAMP, title, probes=None)
        self.entries += bench_entries(CONFIG, benches, f"thick{units}_", write_deck)
        self.entries += stretch_rows(CONFIG, benches, f"thick{units}_")
        self.write()

    def write(self):
        self.config.write_text("\n".join([
            "# ------------------------------------------------------------------",
            "# lv_compare.toml   the LV benches on the compared clamps, generated",
            "# ------------------------------------------------------------------",
            f'include = "{CONFIG}"',
            *self.entries,
        ]) + "\n")


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
class Runner:
    """signoff sim calls, one folder each, two ngspice runs at a time."""

    def __init__(self, config, corners, cells):
        self.config, self.corners, self.cells = config, corners, cells
        self.calls = []

    def run(self, label, runs):
        out = OUT / "runs" / label
        start = time.monotonic()
        text, status = simulate(shown(self.config), list(runs.values()), self.corners, out, jobs=2)
        self.calls.append((label, time.monotonic() - start, status))
        if out.is_dir():
            (out / "signoff.log").write_text(text)
        return collect(text, status, out, self.corners, runs, self.cells)


def run_search(inputs, runner, target, limit, start, steps):
    """The thick-oxide width search, each width's hbm bench at every corner, recorded in steps."""
    def worst_of(units):
        inputs.add_thick(units, ["hbm"])
        found = runner.run(f"thick_{units}_hbm", {("thick", "hbm"): f"thick{units}_hbm"})
        steps[units] = Step(units, {corner: found[("thick", "hbm", corner)] for corner in runner.corners})
        if steps[units].failure():
            raise RunError(f"thick-oxide switch of {units} units: {steps[units].failure()}")
        return steps[units].worst()[1]

    chosen, aim, _ = search(worst_of, start, target, limit)
    return chosen, aim


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
NAMES = {"lv": "fujclamp_lv (LV switch)", "thick": "thick-oxide switch", "kit": f"kit's {CORE_PAD_CELL}"}
AIMS = {"lv": "the LV switch's worst peak", "limit": "the peak row's limit", "lowest": "the lowest peak"}


def value(results, clamp, bench, corner, name):
    """A figure as written in a table, or why there is none."""
    found = results.get((clamp, bench, corner))
    if found is None:
        return "no figure: not run"
    if found.failure:
        return f"no figure: {found.failure}"
    try:
        return number(figure(found, name))
    except RunError as error:
        return f"no figure: {error}"


def peaks_of(results, clamp, corners):
    """{corner: peak} of a clamp's hbm runs that gave one."""
    return {corner: float(results[(clamp, "hbm", corner)].figures[PEAK[1]]) for corner in corners
            if (clamp, "hbm", corner) in results and not results[(clamp, "hbm", corner)].failure}


def rule(heads):
    return "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"


def clamp_table(results, corners, switches, supplies):
    heads = ["Clamp", "Switch device", "W (um)", "L (um)", "Gate area (um2)", "Switch area (um2)",
             *[f"Peak, {corner} (V)" for corner in corners], *[f"{words} (nA)" for _, words in supplies]]
    lines = ["| " + " | ".join(heads) + " |", rule(heads)]
    for clamp in CLAMPS:
        switch = switches[clamp]
        peaks = [value(results, clamp, "hbm", corner, PEAK[1]) for corner in corners]
        currents = [value(results, clamp, "idle", corner, CURRENT[1]) for corner, _ in supplies]
        cells = [NAMES[clamp], switch.device, f"{switch.width_um:,.0f}", f"{switch.length_um:g}",
                 f"{switch.gate_um2:,.0f}", f"{switch.area_um2:,.0f}, {switch.area_kind}", *peaks, *currents]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def search_table(steps, corners, target, limit, chosen):
    heads = ["Units", "W (um)", *[f"Peak, {corner} (V)" for corner in corners], "Worst (V)",
             "First peak at the worst corner", "Against the aims"]
    lines = ["| " + " | ".join(heads) + " |", rule(heads)]
    for units in sorted(steps):
        runs = {("thick", "hbm", corner): found for corner, found in steps[units].runs.items()}
        peaks = [value(runs, "thick", "hbm", corner, PEAK[1]) for corner in corners]
        if steps[units].failure():
            worst, first, verdict = "no figure", "no figure", "not judged"
        else:
            corner, peak = steps[units].worst()
            worst = f"{number(peak)} ({corner})"
            first = first_peak(steps[units].runs[corner])
            verdict = ("meets the LV peak" if peak <= target else
                       "within the limit" if peak <= limit else "above the limit")
        mark = ", chosen" if units == chosen else ""
        lines.append(f"| {units}{mark} | {units * THICK_UNIT_UM:,.0f} | " + " | ".join(peaks)
                     + f" | {worst} | {first} | {verdict} |")
    return lines


def first_peak(found):
    """The first peak of a run and its time, as written."""
    try:
        return f"{number(figure(found, 'first_peak_v'))} V at {number(figure(found, 'first_peak_ns'))} ns"
    except RunError as error:
        return f"no figure: {error}"


def cost_paragraph(results, corners, switches, leakage, limit, chosen):
    """What each clamp pays, from the figures of the run; a missing figure is named as such."""
    def amps(clamp):
        found = results.get((clamp, "idle", leakage))
        try:
            total, switch = figure(found, CURRENT[1]), figure(found, "switch_na")
            trigger = figure(found, "trigger_na") if clamp != "kit" else None
        except (AttributeError, RunError):
            return "no figure"
        parts = f"{number(switch)} nA of it through the switch"
        if trigger is not None:
            parts += f" and {number(trigger)} nA in the trigger"
        return f"{number(total)} nA, {parts},"

    def worst(clamp):
        peaks = peaks_of(results, clamp, corners)
        return worst_peak(peaks) if len(peaks) == len(corners) else None

    def volts(clamp):
        found = worst(clamp)
        return "no figure" if found is None else f"{number(found[1])} V ({found[0]})"

    lv, thick, kit = (switches[clamp] for clamp in CLAMPS)
    text = [
        f"fujclamp_lv's LV switch peaks at {volts('lv')} at worst on an estimated {lv.area_um2:,.0f} um2, "
        f"and the price is standby current, {amps('lv')} at the {leakage} corner.",
        f"The thick-oxide switch takes {thick.width_um:,.0f} um ({chosen} units), "
        f"{ratio(thick.width_um, lv.width_um)} times the LV width, and an estimated {thick.area_um2:,.0f} um2 "
        f"to peak at {volts('thick')}, with {ratio(thick.gate_um2, lv.gate_um2)} times the LV gate area on the "
        f"same buffer, and it draws {amps('thick')} at the {leakage} corner.",
    ]
    found = worst("thick")
    if found is not None:
        run = results[("thick", "hbm", found[0])]
        if figure(run, "first_peak_v") >= found[1]:
            text.append(f"Its worst peak is the first one, {number(figure(run, 'first_peak_ns'))} ns into the "
                        "pulse, while the buffer is still turning the wide gate on.")
    kit_worst = worst("kit")
    above = "" if kit_worst is None else (
        f", {number(kit_worst[1] - limit)} V above the limit" if kit_worst[1] > limit else ", within the limit")
    text.append(f"The kit's clamp draws {amps('kit')} at the {leakage} corner on a drawn "
                f"{kit.area_um2:,.0f} um2, but it has {kit.width_um:,.0f} um of thick oxide at L "
                f"{kit.length_um:g} um and no diode in series, and it peaks at {volts('kit')}{above}.")
    return [" ".join(text)]


def ratio(numerator, denominator):
    return number(numerator / denominator) if denominator else "no figure"


def write_table(path, results, corners, switches, record, kit, run):
    """The generated document; returns the runs without a figure."""
    steps, chosen, aim, target, limit = record
    supplies = run["supplies"]
    failed = sorted({(clamp, bench, corner) for (clamp, bench, corner), found in results.items() if found.failure})
    failed += [("thick", "hbm", f"{units} units, {corner}") for units, step in sorted(steps.items())
               for corner, found in step.runs.items() if found.failure]
    estimate = "{:.1f} x {:.2f}".format(*unit_box_um(20, 5.75, 0.7))
    aim_text = (f"The search met {AIMS[aim]} with {chosen} units." if chosen else
                "The search gave no width.")
    lines = [
        "# The 1.2 V clamp's switch against thick oxide and the kit's clamp",
        "",
        f"This file is generated by `make lv-compare` ({WRITER}) and is not edited by hand. Its figures come "
        f"from {len(run['calls'])} calls of `signoff sim {shown(run['config'])}`, which runs the benches of "
        f"{CONFIG}, at {', '.join(corners)}, started {run['started']} and finished in {run['wall_min']:.1f} "
        f"min, with their folders under {shown(OUT / 'runs')}. Every figure is from the schematic, since the "
        "1.2 V clamp's cells are not drawn yet and the kit's clamp is simulated from the kit's schematic "
        "netlist. Only the kit's switch area is taken from a drawn cell.",
        "",
        "## 1 Clamps",
        "",
        f"Three clamps run the LV idle and hbm benches. fujclamp_lv is the clamp as it stands, with its "
        f"{SWITCH_UNIT} array. The thick-oxide clamp is the same top with that array replaced by units of "
        f"{THICK_UNIT_UM:g} um of {THICK_DEVICE} at L {THICK_LENGTH_UM:g} um in {THICK_FINGERS} fingers, "
        "and every other device kept. It is measured, not built; its netlist and decks are written under "
        f"{shown(OUT)} at run time. The kit's clamp is the RC, inverter and switch of {kit.pad_cell} "
        f"({', '.join(kit.parts)}), copied from the kit's IO netlist at run time and placed on the rail "
        "with no bus resistance.",
        "",
        f"The copy of the kit's netlist leaves out {', '.join(kit.antennas)}, the antenna diode on the "
        "switch gate, because the kit's dantenna model makes the discharge transient crawl. Its figures "
        "are therefore those of the clamp without that diode.",
        "",
        "The table gives the peak rail under the 1.5 kV discharge at each corner (hbm.peak_v, the higher of "
        "the copies with and without the PNP estimates), the supply current of the powered clamp "
        f"(idle.idd_na) at the corners of the leakage and quiescent rows, and the switch. An estimated area "
        "is that of units drawn in the form of the 3.3 V clamp's switch unit, a finger pitch of "
        f"L + {FINGER_SPACE_UM:g} um with {STRAPS_UM:g} um of straps and ring, which gives {estimate} um for "
        "that unit against its drawn 28.4 x 15.4 um. A drawn area is the switch cell's bounding box in the "
        "kit's GDS.",
        "",
        *clamp_table(results, corners, switches, supplies),
        "",
        "## 2 Thick-oxide width search",
        "",
        "The thick-oxide switch's count of units starts at the LV switch's width and is doubled until its "
        f"worst peak over the corners meets the LV switch's worst ({number(target)} V) or rises again. The "
        "fewest units that meet the LV peak are then found by halving the gap down to "
        f"{RESOLUTION:.0%} of the width. Where no count meets it, the aim is the peak row's limit of "
        f"{number(limit)} V, and where none meets that either, the lowest peak. {aim_text} The table lists "
        "every count tried, with the first peak (hbm.first_peak_v), which comes while the buffer is still "
        "turning the gate on. Where it is the worst, the turn-on race sets the peak rather than the "
        "switch's on-resistance.",
        "",
        *search_table(steps, corners, target, limit, chosen),
        "",
        "## 3 Cost of each choice",
        "",
        *cost_paragraph(results, corners, switches, supplies[0][0], limit, chosen),
        "",
    ]
    if failed:
        lines += ["## 4 Runs without a figure", "",
                  "These runs gave no figure, and the target fails. Their folders hold the deck and the log.",
                  "", "| Clamp | Bench | Corner | Reason |", "|-------|-------|--------|--------|"]
        for clamp, bench, corner in failed:
            found = results.get((clamp, bench, corner))
            if found is None:
                units, _, name = corner.partition(" units, ")
                found = steps[int(units)].runs[name]
            lines.append(f"| {NAMES[clamp]} | {bench} | {corner} | {found.failure} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return failed


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------
def main(table):
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    begin = time.monotonic()
    try:
        inputs = Inputs()
        corners = {corner["name"]: corner for corner in entries(CONFIG, "corner")}
        cells = [cell for data in configurations(CONFIG) for cell in data.get("library", {}).get("cells", [])]
        limit = float(spec_row(CONFIG, PEAK_ROW)["max"])
        supplies = []
        for row in (LEAKAGE_ROW, QUIESCENT_ROW):
            corner = corners[spec_row(CONFIG, row)["corners"][0]]
            supplies.append((corner["name"], f"{row.capitalize()}, {corner['name']} {corner['vdd']:g} V "
                                             f"{corner['temp']:g} C"))
        switches = {"lv": lv_switch(), "kit": kit_switch(inputs.kit)}
    except (OSError, KeyError, KitError, RunError, SweepError) as error:
        print(f"lv_compare: {error}", file=sys.stderr)
        return 2
    if not corners or not cells:
        print(f"lv_compare: {CONFIG} has no corner or no cell", file=sys.stderr)
        return 2
    corners = list(corners)

    runner = Runner(inputs.config, corners, cells)
    runs = {("lv", bench): bench for bench in BENCHES}
    runs.update({("kit", bench): KIT_PREFIX + bench for bench in BENCHES})
    results = runner.run("lv_kit", runs)

    steps, chosen, aim, target = {}, None, "", math.nan
    try:
        target = worst_peak({corner: figure(results[("lv", "hbm", corner)], PEAK[1]) for corner in corners})[1]
        start = round(switches["lv"].width_um / THICK_UNIT_UM)
        chosen, aim = run_search(inputs, runner, target, limit, start, steps)
        inputs.add_thick(chosen, ["idle"])
        results.update(runner.run(f"thick_{chosen}_idle", {("thick", "idle"): f"thick{chosen}_idle"}))
        for corner in corners:
            results[("thick", "hbm", corner)] = steps[chosen].runs[corner]
    except RunError as error:
        print(f"lv_compare: no thick-oxide width: {error}", file=sys.stderr)
        for corner in corners:
            for bench in BENCHES:
                results.setdefault(("thick", bench, corner), Outcome({}, f"no thick-oxide width: {error}",
                                                                      "unknown", OUT))
    switches["thick"] = thick_switch(chosen or 0)

    run = {"started": started, "calls": runner.calls, "config": inputs.config,
           "wall_min": (time.monotonic() - begin) / 60, "supplies": supplies}
    failed = write_table(table, results, corners, switches, (steps, chosen, aim, target, limit), inputs.kit, run)
    print(f"lv_compare: thick-oxide switch of {chosen} units ({AIMS.get(aim, 'no aim met')}); written to {table}")
    if failed:
        print(f"lv_compare: no figure from {', '.join('/'.join(key) for key in failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lv_compare.py TABLE.md")
    sys.exit(main(sys.argv[1]))
