#!/usr/bin/env python3
# ------------------------------------------------------------------
# gds_resistor_layers.py   adds the resistor layers Magic leaves out
# ------------------------------------------------------------------
# usage: $PYTHON_EXE scripts/gds_resistor_layers.py CELL.gds
import re
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Magic writes rhigh without nSD and EXTBlock, and rppd without EXTBlock.
# The kit's PCells draw nSD over the pSD and EXTBlock over pSD and SalBlock,
# so each generator cell gets them from its own shapes.
ADDED = {
    re.compile(r"^rhigh(_|$)"): [(NSD, [PSD]), (EXTBLOCK, [PSD, SALBLOCK])],
    re.compile(r"^rppd(_|$)"): [(EXTBLOCK, [PSD, SALBLOCK])],
}


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    changed = []
    for cell in layout.each_cell():
        for pattern, additions in ADDED.items():
            if not pattern.match(cell.name):
                continue
            for target, sources in additions:
                region = db.Region()
                for source in sources:
                    region += db.Region(cell.shapes(layout.layer(*source)))
                if region.is_empty():
                    sys.exit(f"gds_resistor_layers: {cell.name} has no pSD or SalBlock")
                shapes = cell.shapes(layout.layer(*target))
                shapes.clear()
                shapes.insert(region.merged())
            changed.append(cell.name)

    # only scripts that draw such a resistor ask for this step
    if not changed:
        sys.exit(f"gds_resistor_layers: no rhigh or rppd cell in {path}")
    layout.write(path)
    print(f"gds_resistor_layers: {path}: {', '.join(sorted(changed))}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_resistor_layers.py CELL.gds")
    add_layers(sys.argv[1])
