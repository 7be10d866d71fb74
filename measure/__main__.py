# ------------------------------------------------------------------
# __main__.py   prints a bench's figures for signoff
# ------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from . import figures
from .waves import MeasureError, load, supply


def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["hbm", "hbm_negative", "idle", "ramp", "overshoot", "turnon", "powered", "step", "second"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file")
    parser.add_argument("--ramp-end", type=seconds)
    parser.add_argument("--pulse-start", type=seconds)
    parser.add_argument("--pulse-end", type=seconds)
    parser.add_argument("--long-end", type=seconds)
    parser.add_argument("--step-start", type=seconds)
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="the corner's supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    path = Path(args.dir) / (args.file or f"{args.bench}.dat")
    try:
        if args.bench == "hbm":
            found = figures.hbm(load(path, figures.HBM_COLUMNS), supply(args.vdd))
        elif args.bench == "hbm_negative":
            found = figures.hbm_negative(load(path, figures.HBM_NEGATIVE_COLUMNS))
        elif args.bench == "idle":
            found = figures.idle(load(path, figures.IDLE_COLUMNS))
        elif args.bench == "ramp":
            if args.ramp_end is None:
                raise MeasureError("ramp needs --ramp-end")
            found = figures.ramp(load(path, figures.RAMP_COLUMNS), args.ramp_end)
        elif args.bench == "powered":
            found = figures.powered(load(path, figures.POWERED_COLUMNS))
        elif args.bench == "second":
            first = load(Path(args.dir) / "second_first.dat", figures.SECOND_FIRST_COLUMNS)
            found = figures.second(first, load(path, figures.SECOND_COLUMNS))
        elif args.bench == "step":
            found = figures.step(load(path, figures.STEP_COLUMNS))
        elif args.bench == "turnon":
            if args.step_start is None:
                raise MeasureError("turnon needs --step-start")
            found = figures.turnon(load(path, figures.TURNON_COLUMNS), supply(args.vdd), args.step_start)
        else:
            if args.pulse_start is None or args.pulse_end is None:
                raise MeasureError("overshoot needs --pulse-start and --pulse-end")
            columns = figures.OVERSHOOT_COLUMNS + (figures.LONG_COLUMNS if args.long_end is not None else [])
            found = figures.overshoot(load(path, columns), supply(args.vdd), args.pulse_start, args.pulse_end,
                                      args.long_end)
        found = figures.checked(found)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
