#!/usr/bin/env python3
# ------------------------------------------------------------------
# pnp_scaling.py   one-device leakage of the PNP estimate and well diodes
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS, OSDI = KIT / "models", KIT / "osdi"
WORK = ROOT / "build" / "pnp_scaling"
UNIT_GDS = ROOT / "build" / "gds" / "fujclamp_diode_unit.gds"
ESTIMATE = ROOT / "circuits" / "fujclamp_pnp_estimate.sp"
NWELL = (31, 0)

# fast corner
TEMP = 70
HBT, DIO = "hbt_bcs", "dio_ff"
REVERSE_V = 3.58        # n-well over the substrate in standby
SMALL_GMIN = 1e-15
BASE_V = 3.0            # n-well during a discharge
FORWARD_V = (0.6, 0.8, 1.0)
DRAINS = 20
DRAIN_UM2 = 17.0        # 50 um x 0.34 um
UNITS = 8


# ------------------------------------------------------------------
# drawn n-well
# ------------------------------------------------------------------
def well_of(gds):
    """(area um2, perimeter um) of the merged n-well of one unit's GDS."""
    if not gds.exists():
        sys.exit(f"pnp_scaling: no {gds}; run make gds")
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*NWELL)
    if index is None:
        sys.exit(f"pnp_scaling: no n-well layer in {gds}")
    well = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    if well.count() != 1:
        sys.exit(f"pnp_scaling: {well.count()} n-well regions in {gds}, one expected")
    return well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu


def sides(area, perimeter):
    """Width and length of the rectangle with this area and perimeter."""
    half = perimeter / 4
    root = (half * half - area) ** 0.5
    return half + root, half - root


# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------
def header(title):
    return [f"* {title}",
            f".lib {MODELS}/cornerHBT.lib {HBT}",
            f".lib {MODELS}/cornerDIO.lib {DIO}",
            f".include {ESTIMATE}",
            f".temp {TEMP}"]


def kit_pnp(name, a_um2, ac_um2, copies=1, m=1):
    """Lines of `copies` kit pnpMPA devices between the case's own nodes."""
    multiplier = f" m={m}" if m != 1 else ""
    return [f"xq{name}_{k} c{name} b{name} e{name} pnpMPA a={a_um2:g}p p=100.7u "
            f"ac={ac_um2:.6g}p pc=35u{multiplier}" for k in range(copies)]


def terminals(name, base, emitter, with_emitter=True):
    lines = [f"vb{name} b{name} 0 {base}", f"vc{name} c{name} 0 0"]
    if with_emitter:
        lines.append(f"ve{name} e{name} 0 {emitter}")
    return lines


def cases(well_um2, perimeter_um):
    """{case: (label, device lines, has emitter)} of the reverse runs."""
    share = well_um2 / DRAINS
    width, length = sides(well_um2, perimeter_um)
    return {
        "k17": ("kit pnpMPA a=17p", kit_pnp("k17", 17, share), True),
        "k1": ("kit pnpMPA a=1p", kit_pnp("k1", 1, share), True),
        "k1m": ("kit pnpMPA a=1p m=17", kit_pnp("k1m", 1, share, m=17), True),
        "old": ("one unit, 20 kit pnpMPA a=17p", kit_pnp("old", DRAIN_UM2, share, copies=DRAINS), True),
        "new": ("one unit, fujclamp_pnp_estimate", ["xnew enew bnew cnew fujclamp_pnp_estimate"], True),
        "dsub": ("one unit, dsub_2kv_mod on the n-well",
                 [f"dsub cdsub bdsub dsub_2kv_mod area={well_um2:.6g} pj={perimeter_um:.6g}"], False),
        "dnw": ("one unit, ddnwpsub on the n-well",
                [f"xdnw bdnw cdnw ddnwpsub w={width:.6g}u l={length:.6g}u"], False),
    }


def reverse_deck(runs):
    lines = header("one-device leakage, n-well reverse-biased, emitter on the n-well")
    for name, (_, devices, has_emitter) in runs.items():
        lines += terminals(name, REVERSE_V, REVERSE_V, has_emitter) + devices
    lines += [".control", "set num_threads=1"]
    for gmin in (None, SMALL_GMIN):
        if gmin is not None:
            lines.append(f"option gmin={gmin:g}")
        lines.append("op")
        tag = "small" if gmin else "default"
        for name, (_, _, has_emitter) in runs.items():
            emitter = f" + i(ve{name})" if has_emitter else ""
            lines.append(f"let {tag}_{name}_well = -(i(vb{name}){emitter})")
            lines.append(f"let {tag}_{name}_ground = -(i(vb{name}){emitter} + i(vc{name}))")
            lines.append(f"print {tag}_{name}_well {tag}_{name}_ground")
    return lines + [".endc", ".end"]


def forward_deck(share):
    lines = header("forward action during a discharge, one diode unit")
    old, new = kit_pnp("old", DRAIN_UM2, share, copies=DRAINS), ["xnew enew bnew cnew fujclamp_pnp_estimate"]
    lines += terminals("old", BASE_V, BASE_V) + old + terminals("new", BASE_V, BASE_V) + new
    lines += [".control", "set num_threads=1"]
    for step, volts in enumerate(FORWARD_V):
        lines += [f"alter veold dc={BASE_V + volts}", f"alter venew dc={BASE_V + volts}", "op"]
        for name in ("old", "new"):
            lines += [f"let fwd{step}_{name}_emitter = -i(ve{name})",
                      f"let fwd{step}_{name}_collector = i(vc{name})",
                      f"print fwd{step}_{name}_emitter fwd{step}_{name}_collector"]
    return lines + [".endc", ".end"]


def run(name, lines):
    deck = WORK / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=WORK)
    found = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode != 0 or "error" in done.stdout.lower() or not found:
        sys.exit(f"pnp_scaling: ngspice failed on {deck}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found


def idle_with_small_gmin():
    """idd_na of the idle bench at the fast corner, as signed off and with a small gmin."""
    out = WORK / "signoff"
    done = subprocess.run(["signoff", "sim", "signoff/fujclamp.toml", "idle", "--corner", "fast",
                           "--samples", "0", "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    # signoff sim judges the typical-only quiescent row here too, so its exit
    # status is not the run's; the printed figure is.
    signed = re.search(r"^idle fast: .*\bidd_na=(\S+?),", done.stdout, re.M)
    if not signed:
        sys.exit(f"pnp_scaling: signoff sim idle failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    folder = WORK / "idle_gmin"
    shutil.copytree(out / "spec" / "idle" / "fast", folder)
    deck = folder / "run.sp"
    text = deck.read_text()
    if "\n.control" not in text:
        sys.exit(f"pnp_scaling: no control section in {deck}")
    deck.write_text(text.replace("\n.control", f"\n.option gmin={SMALL_GMIN:g}\n.control", 1))
    (folder / "idle.dat").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi"))))
    ran = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=folder,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    measured = subprocess.run([sys.executable, "-m", "measure", "idle", "--dir", str(folder)],
                              capture_output=True, text=True, cwd=ROOT)
    small = re.search(r"^idd_na = (\S+)$", measured.stdout, re.M)
    if ran.returncode != 0 or measured.returncode != 0 or not small:
        sys.exit(f"pnp_scaling: idle bench with gmin {SMALL_GMIN:g} failed\n{ran.stdout[-2000:]}{measured.stderr}")
    return float(signed[1]), float(small[1])


def value(found, key):
    if key not in found:
        sys.exit(f"pnp_scaling: no figure {key} in the run")
    return found[key]


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    well_um2, perimeter_um = well_of(UNIT_GDS)
    runs = cases(well_um2, perimeter_um)
    reverse = run("reverse", reverse_deck(runs))
    forward = run("forward", forward_deck(well_um2 / DRAINS))

    print(f"drawn n-well of one diode unit: {well_um2:.1f} um2, {perimeter_um:.2f} um (GDS)")
    print(f"n-well at {REVERSE_V} V over the substrate, {TEMP} C, {HBT}, {DIO}; currents in pA")
    print(f"{'device':42} {'into n-well':>12} {'to ground':>10} {'into n-well, gmin ' + format(SMALL_GMIN, 'g'):>26}")
    for name, (label, _, _) in runs.items():
        well = value(reverse, f"default_{name}_well") * 1e12
        ground = value(reverse, f"default_{name}_ground") * 1e12
        small = value(reverse, f"small_{name}_well") * 1e12
        print(f"{label:42} {well:12.4g} {ground:10.4g} {small:26.4g}")

    print(f"eight units, n-well with gmin {SMALL_GMIN:g} (nA):")
    for name in ("old", "new", "dsub", "dnw"):
        print(f"  {runs[name][0]:40} {value(reverse, f'small_{name}_well') * UNITS * 1e9:8.4g}")

    print(f"forward, n-well at {BASE_V} V, collector at 0 V; currents in mA")
    print(f"{'V_EB':>6} {'20 x a=17p emitter':>19} {'collector':>10} {'estimate emitter':>17} {'collector':>10}")
    for step, volts in enumerate(FORWARD_V):
        row = [value(forward, f"fwd{step}_{name}_{part}") * 1e3
               for name in ("old", "new") for part in ("emitter", "collector")]
        print(f"{volts:6.2f} {row[0]:19.5g} {row[1]:10.5g} {row[2]:17.5g} {row[3]:10.5g}")

    signed, small = idle_with_small_gmin()
    print(f"idle bench, fast corner, extracted: {signed:.4g} nA as signed off, {small:.4g} nA with gmin "
          f"{SMALL_GMIN:g}, {signed - small:.3g} nA apart")


if __name__ == "__main__":
    main()
