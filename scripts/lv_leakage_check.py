#!/usr/bin/env python3
# ------------------------------------------------------------------
# lv_leakage_check.py   sg13_lv off-current against the kit's Liberty
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MODELS, OSDI = KIT / "libs.tech" / "ngspice" / "models", KIT / "libs.tech" / "ngspice" / "osdi"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell"
WORK = ROOT / "build" / "lv_leakage_check"
CELL = "sg13g2_inv_1"

# Liberty corner, its ngspice process section, supply and temperature
CORNERS = [
    ("typ_1p20V_25C", "mos_tt", 1.20, 25),
    ("slow_1p08V_125C", "mos_ss", 1.08, 125),
    ("fast_1p32V_m40C", "mos_ff", 1.32, -40),
]

# the off device of each input state
STATES = {"A&!Y": ("1", "P"), "!A&Y": ("0", "N")}


class CheckError(Exception):
    pass


# ------------------------------------------------------------------
# kit Liberty and netlist
# ------------------------------------------------------------------
def cell_text(text, cell):
    """The body of one cell group of a Liberty file."""
    found = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not found:
        raise CheckError(f"no cell {cell}")
    depth, start = 1, found.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise CheckError(f"cell {cell} is not closed")


def leakage_by_state(text, cell):
    """{when: leakage power in W} of one cell, from the library's unit."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(\w?)W"?', text)
    if not unit:
        raise CheckError("no leakage_power_unit")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}.get(unit[1])
    if scale is None:
        raise CheckError(f"unknown leakage power unit 1{unit[1]}W")
    found = {}
    for group in re.finditer(r"leakage_power\s*\(\s*\)\s*\{(.*?)\}", cell_text(text, cell), re.S):
        value = re.search(r"\bvalue\s*:\s*([^;]+);", group[1])
        when = re.search(r'\bwhen\s*:\s*"([^"]*)"', group[1])
        if not value or not when:
            raise CheckError(f"{cell}: a leakage_power group without value or when")
        try:
            found[when[1]] = float(value[1].strip().strip('"')) * scale
        except ValueError:
            raise CheckError(f"{cell}: leakage value {value[1]!r} is not a number") from None
    if not found:
        raise CheckError(f"{cell}: no leakage_power group")
    return found


def devices(netlist, cell):
    """{'N': line, 'P': line} of a two-device cell, from the kit's SPICE netlist."""
    found = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise CheckError(f"no subcircuit {cell}")
    lines = [line for line in found[0].splitlines() if line.upper().startswith("X")]
    kinds = {"N": [line for line in lines if "sg13_lv_nmos" in line],
             "P": [line for line in lines if "sg13_lv_pmos" in line]}
    if len(lines) != 2 or any(len(kind) != 1 for kind in kinds.values()):
        raise CheckError(f"{cell}: one sg13_lv_nmos and one sg13_lv_pmos expected")
    return {name: kind[0] for name, kind in kinds.items()}


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------
def deck(cell_lines, section, supply, temp, level):
    # A short transient, since an operating point alone can settle falsely.
    return "\n".join([
        f"* {CELL} supply current, {section}, {supply} V, {temp} C, input {level}",
        f".lib {MODELS / 'cornerMOSlv.lib'} {section}",
        f".temp {temp}",
        ".subckt cell Y A VDD VSS",
        *cell_lines,
        ".ends",
        f"vdd vdd 0 {supply}",
        f"va a 0 {float(level) * supply}",
        "x1 y a vdd 0 cell",
        ".control",
        "set num_threads=1",
        "tran 1n 1u",
        "let idd = -i(vdd)",
        "let iin = -i(va)",
        "print idd[length(idd) - 1] iin[length(iin) - 1]",
        ".endc",
        ".end", ""])


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=folder,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = {name: re.search(r"^" + name + r"\[[^]]*\]\s*=\s*(\S+)", done.stdout, re.M) for name in ("idd", "iin")}
    if done.returncode != 0 or not all(found.values()):
        raise CheckError(f"{folder / 'run.log'}: the run gave no supply or input current")
    return float(found["idd"][1]), float(found["iin"][1])


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: lv_leakage_check.py OUT.md", file=sys.stderr)
        return 2
    try:
        netlist = (CELLS / "spice" / "sg13g2_stdcell.spice").read_text() if (CELLS / "spice").is_dir() else ""
        if not netlist:
            raise CheckError(f"no kit standard-cell netlist under {CELLS}")
        cell = devices(netlist, CELL)
        rows = []
        for corner, section, supply, temp in CORNERS:
            library = CELLS / "lib" / f"sg13g2_stdcell_{corner}.lib"
            if not library.is_file():
                raise CheckError(f"no {library}")
            power = leakage_by_state(library.read_text(), CELL)
            for when, (level, off) in STATES.items():
                if when not in power:
                    raise CheckError(f"{library.name}: {CELL} has no leakage state {when}")
                kit_pa = power[when] / supply * 1e12
                idd, iin = simulate(WORK / f"{corner}_{off}", deck(list(cell.values()), section, supply, temp, level))
                # the power that the input source delivers, as a current from the supply
                total = idd + iin * float(level)
                rows.append((corner, off, kit_pa, idd * 1e12, total * 1e12))
    except CheckError as error:
        print(f"lv_leakage_check: {error}", file=sys.stderr)
        return 1

    width = {name: re.search(r"\bw=(\S+)", line)[1] for name, line in cell.items()}
    lines = ["# sg13_lv off-current against the kit's standard-cell Liberty", "",
             "Generated by `make lv-leakage-check` (scripts/lv_leakage_check.py) on "
             f"{datetime.now(timezone.utc):%Y-%m-%d}; do not edit.", "",
             f"The kit's {CELL} (N {width['N']}, P {width['P']}, both at L 0.13 um) is simulated alone in",
             "ngspice from the kit's own netlist, with the sg13_lv model section of each Liberty corner, and",
             "its supply current is compared with the leakage power that the kit's Liberty gives for the",
             "same input state, divided by the supply. The off device carries the supply current in each",
             "state. With the input high, the input source also delivers the gates' tunnelling current,",
             "and the last columns add its power, as a current from the supply.", "",
             "| Liberty corner | Off device | Liberty (pA) | ngspice, supply (pA) | ratio | ngspice, supply and input (pA) | ratio |",
             "|----------------|------------|--------------|----------------------|-------|--------------------------------|-------|"]
    for corner, off, kit_pa, run_pa, total_pa in rows:
        lines.append(f"| {corner} | {off} | {kit_pa:.4g} | {run_pa:.4g} | {run_pa / kit_pa:.3f} | {total_pa:.4g} | "
                     f"{total_pa / kit_pa:.3f} |")
    Path(argv[0]).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
