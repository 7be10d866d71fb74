# ------------------------------------------------------------------
# model.py   model bench: block fits, discharge sweep, agreement
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import figures, fit                     # noqa: E402
from measure.waves import MeasureError, load, load_sweep   # noqa: E402

LEVELS_V = [250, 500, 750, 1000, 1250, 1500, 1750, 2000]
JUDGED_V = 1500
TOP_V = 2000
BLOCKS = ["fujclamp_diode_unit", "fujclamp_switch_unit", "fujclamp_detector", "fujclamp_buffer"]
# The hold is not fitted, but the transistors' discharge needs it drawn too.
CELLS = BLOCKS + ["fujclamp_hold"]
TOP = ROOT / "circuits" / "fujclamp.sp"
MODEL = ROOT / "model" / "fujclamp.va"
SWITCH_GATE_V = 5.0
FAILED_RUN = re.compile(r"^\s*(error|fatal)|simulation interrupted|timestep too small|no such vector", re.I | re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# environment and runs
# ------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return run, header, netlist, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def with_includes(deck, includes):
    """The deck with its own includes replaced by the given files, after the title line."""
    lines = deck.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"


def simulate(folder, name, deck, init=None):
    """Runs one deck in its own folder; any ngspice error fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ)
    if init is not None:
        env["SPICE_USERINIT_DIR"] = str(init)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED_RUN.search(log):
        raise BenchError(f"{folder / name}.sp failed, see {name}.log")
    return log


def echoed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name}: {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name}: not finite")
    return value


# ------------------------------------------------------------------
# the top: counts and estimates the transistors also use
# ------------------------------------------------------------------
def top_netlist(netlist):
    """circuits/fujclamp.sp with the blocks' own includes dropped and the rest made absolute."""
    text = TOP.read_text()
    given = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    lines = []
    for line in text.splitlines():
        include = re.match(r"^\.include\s+(\S+)", line, re.I)
        if include:
            path = (TOP.parent / include.group(1)).resolve()
            if path.stem in given:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def top_figures():
    """Unit counts and bus estimates of the fujclamp subcircuit."""
    text = TOP.read_text()
    body = re.search(r"^\.subckt\s+fujclamp\s.*?^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise BenchError(f"{TOP}: no fujclamp subcircuit")
    body = body.group(0)

    def instances(cell):
        return [line.split()[1:-1] for line in body.splitlines()
                if line.lower().startswith("x") and line.split()[-1] == cell]

    def value(instance, key):
        match = re.search(rf"^{instance}\s.*\b{key}\s*=\s*([0-9.eE+-]+)([pfnum]?)", body, re.M)
        if match is None:
            raise BenchError(f"{TOP}: no {key} on {instance}")
        scale = {"": 1, "p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]
        return float(match.group(1)) * scale

    diodes = instances("fujclamp_diode_unit")
    first = sum(1 for nodes in diodes if nodes[:2] == ["rail", "n1"])
    second = sum(1 for nodes in diodes if nodes[:2] == ["n1", "n2"])
    switches = len(instances("fujclamp_switch_unit"))
    if first == 0 or first != second or first + second != len(diodes) or switches == 0:
        raise BenchError(f"{TOP}: diode units {first} and {second}, switch units {switches}")
    return {
        "diode_units": first,
        "switch_units": switches,
        "r_rail": value("xrail", "R"),
        "r_gnd": value("xgnd", "R"),
        "c_rail": value("xcrail", "c"),
        "c_node": value("xcn1", "c"),
    }


# ------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------
def blocks(run, includes, temp, vdd, top):
    deck = {name: (ROOT / "benches" / f"model_{name}.sp").read_text()
            for name in ("diode", "switch", "detector", "buffer")}
    params = {"r_rail": top["r_rail"], "r_gnd": top["r_gnd"], "c_rail": top["c_rail"], "c_node": top["c_node"]}
    units, count = top["diode_units"], top["switch_units"]

    folder = run / "diode"
    log = simulate(folder, "model_diode", with_includes(deck["diode"], includes))
    table = load_sweep(folder / "diode_iv.dat", ["current"])
    diode = fit.diode(table["sweep"], table["current"], temp)
    c_anode, c_cathode = echoed(log, "c_anode_f"), echoed(log, "c_cathode_f")
    params.update(is_d=units * diode["is"], n_d=diode["n"], rs_d=diode["rs"] / units,
                  c_d=units * c_anode, c_well=units * max(c_cathode - c_anode, 0.0))

    folder = run / "switch"
    log = simulate(folder, "model_switch", with_includes(deck["switch"], includes))
    table = load_sweep(folder / "switch_iv.dat", ["current", "gate"])
    switch = fit.switch(table["gate"], table["sweep"], count * table["current"], temp)
    params.update(kp=switch["kp"], vth=switch["vth"], theta=switch["theta"], vc=switch["vc"],
                  **{"lambda": switch["lambda"]}, rs_sw=switch["rs"], n_sw=fit.THERMAL_SLOPE,
                  c_drain=count * echoed(log, "c_drain_f"), c_gate=count * echoed(log, "c_gate_f"))

    folder = run / "detector"
    log = simulate(folder, "model_detector", with_includes(deck["detector"], includes))
    table = load(folder / "detector.dat", ["rail", "node"])
    params["tau_det"] = fit.time_constant(table["time"], table["node"], vdd, start=1e-9)
    params["c_rail"] += echoed(log, "c_rail_f")

    folder = run / "buffer"
    log = simulate(folder, "model_buffer", with_includes(deck["buffer"], includes))
    params["c_rail"] += echoed(log, "c_rail_f")
    table = load(folder / "buffer_lag.dat", ["rail", "gate"])
    params["t_buf"] = fit.buffer_lag(table["time"], table["rail"], table["gate"], vdd)
    table = load_sweep(folder / "buffer_trip.dat", ["output"])
    params["lag_trip"] = fit.trip_lag(table["sweep"], table["output"], vdd)

    return params, diode, switch


# ------------------------------------------------------------------
# discharges
# ------------------------------------------------------------------
def at_level(deck, level):
    found = re.findall(r"^\.param\s+hbm_v\s*=.*$", deck, re.M)
    if len(found) != 1:
        raise BenchError("benches/hbm.sp: no single '.param hbm_v' line")
    return deck.replace(found[0], f".param hbm_v = {level}")


def discharge(folder, deck, vdd):
    simulate(folder, "hbm", deck[0], deck[1])
    return figures.hbm(load(folder / "hbm.dat", figures.HBM_COLUMNS), vdd)


def model_library(run, params):
    """The compiled model, an ngspice init that loads it, and the clamp built from it."""
    osdi = run / "fujclamp.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    (run / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {MODEL}, see openvaf.log")
    init = run / "init"
    init.mkdir(exist_ok=True)
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    lines = given.read_text().splitlines() if given.is_file() else ["set num_threads=1"]
    (init / ".spiceinit").write_text("\n".join(lines + [f"osdi {osdi}"]) + "\n")
    card = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    (run / "model_clamp.spice").write_text(
        "* fujclamp from model/fujclamp.va with the parameters fitted at this corner\n"
        f".model fujclamp_fitted fujclamp_model {card}\n"
        ".subckt fujclamp VDD VSS VSSC pnp=1\n"
        "nclamp VDD VSS VSSC g fujclamp_fitted\n"
        ".ends fujclamp\n")
    return init


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------
def main():
    run, header, netlist, temp, vdd = environment()
    given = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    missing = [cell for cell in CELLS if cell not in given]
    if missing:
        raise BenchError(f"{netlist}: no {', '.join(missing)}")
    top = top_figures()
    params, diode, switch = blocks(run, [header, netlist], temp, vdd, top)

    init = model_library(run, params)
    hbm = (ROOT / "benches" / "hbm.sp").read_text()
    model_deck = with_includes(hbm, [header, run / "model_clamp.spice"])
    model_peaks = {}
    for level in LEVELS_V:
        found = discharge(run / f"model_{level}", (at_level(model_deck, level), init), vdd)
        model_peaks[level] = found["peak_v"]

    (run / "clamp.spice").write_text(top_netlist(netlist))
    clamp_deck = with_includes(hbm, [header, netlist, run / "clamp.spice"])
    transistor_peaks = {}
    for level in (JUDGED_V, TOP_V):
        found = discharge(run / f"transistor_{level}", (at_level(clamp_deck, level), None), vdd)
        transistor_peaks[level] = found["peak_v"]

    with open(run / "model_sweep.csv", "w") as table:
        table.write("level_v,model_peak_v,transistor_peak_v\n")
        for level in LEVELS_V:
            measured = transistor_peaks.get(level)
            table.write(f"{level},{model_peaks[level]:.6g},{'' if measured is None else f'{measured:.6g}'}\n")

    error = 100 * abs(model_peaks[JUDGED_V] - transistor_peaks[JUDGED_V]) / transistor_peaks[JUDGED_V]
    printed = {
        "peak_error_pct": error,
        "model_peak_v": model_peaks[JUDGED_V],
        "model_peak_2kv_v": model_peaks[TOP_V],
        "transistor_peak_v": transistor_peaks[JUDGED_V],
        "transistor_peak_2kv_v": transistor_peaks[TOP_V],
        "model_switch_g_s": fit.conductance(switch_params(params), SWITCH_GATE_V, temp),
        "model_switch_fit_pct": switch["rms_pct"],
        "model_diode_n": params["n_d"],
        "model_diode_rs_ohm": params["rs_d"],
        "model_diode_fit_mv": diode["worst_mv"],
        "model_tau_us": params["tau_det"] * 1e6,
        "model_trip_lag_v": params["lag_trip"],
        "model_buffer_lag_ns": params["t_buf"] * 1e9,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def switch_params(params):
    return {"kp": params["kp"], "vth": params["vth"], "theta": params["theta"], "vc": params["vc"],
            "lambda": params["lambda"], "rs": params["rs_sw"]}


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
