#!/usr/bin/env python3
# ------------------------------------------------------------------
# lv_switch_point.py   LV switch operating point at the discharge peak
# ------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.figures import armed_level, gate_timing
from measure.waves import MeasureError, finite, load, maximum, supply

# copy of the clamp in the hbm bench: its column suffix
COPIES = {"pnp": "", "nopnp": "_b"}
NODES = ("isw", "sw_rail", "sw_gate", "sw_drain", "sw_source")
COLUMNS = [name + suffix for suffix in COPIES.values() for name in NODES]

# The switch current rises with the discharge and is negligible before the
# gate is on, so a smaller maximum means the clamp never fired.
FIRED_A = 0.1


def point(waves, suffix):
    """Switch current and voltages at the instant of the largest switch current."""
    time = waves["time"]
    current, when = maximum(time, waves["isw" + suffix], time[0], time[-1])
    if current < FIRED_A:
        raise MeasureError(f"the switch current{suffix} peaks at {current:g} A, below {FIRED_A:g} A")
    index = int(abs(time - when).argmin())

    def at(name):
        return float(waves[name + suffix][index])

    source = at("sw_source")
    return {"ids_a": current,
            "vgs_v": at("sw_gate") - source,
            "vds_v": at("sw_drain") - source,
            "diode_v": at("sw_rail") - at("sw_drain"),
            "source_v": source,
            "rail_v": at("sw_rail"),
            "ns": when * 1e9}


def figures(waves, supply):
    """The operating point of each copy, and the gate's rise timed against the rail behind the rail bus.

    The hbm bench's gate_t90 is timed against the pad, which stands the
    rail bus's drop above the rail that drives the gate.
    """
    found = {}
    armed_v = armed_level(supply)
    rises = []
    for case, suffix in COPIES.items():
        for name, value in point(waves, suffix).items():
            found[f"point_{name}_{case}" if case != "pnp" else f"point_{name}"] = value
        rises.append(gate_timing(waves["time"], waves["sw_rail" + suffix], waves["sw_gate" + suffix], armed_v)[0])
    found["gate_t90_inner_ns"] = max(rises) * 1e9
    return {name: finite(name, value) for name, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lv_switch_point.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="switch.dat")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="the corner's supply in V")
    args = parser.parse_args(argv)
    try:
        found = figures(load(Path(args.dir) / args.file, COLUMNS), supply(args.vdd))
    except MeasureError as error:
        print(f"lv_switch_point: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
