# ------------------------------------------------------------------
# test_gds_resistor_layers.py   the KLayout step after Magic's GDS
# ------------------------------------------------------------------
# scripts/gds_resistor_layers.py runs under $PYTHON_EXE, which has the
# klayout module, as scripts/magic_gds.sh runs it.
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gds_resistor_layers.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

WRITE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for name in sys.argv[2:]:
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(14, 0)).insert(db.Box(-430, -23760, 430, 23760))
    cell.shapes(layout.layer(28, 0)).insert(db.Box(-450, -23150, 450, 23150))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(0, 0))))
layout.write(sys.argv[1])
"""

READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    for layer in ((7, 0), (111, 0)):
        region = db.Region(cell.shapes(layout.layer(*layer)))
        print(cell.name, f"{layer[0]}/{layer[1]}", region.bbox().to_s() if not region.is_empty() else "none")
"""


def python(code, *args):
    return subprocess.run([PYTHON, "-c", code, *args], capture_output=True, text=True, check=True).stdout


def layers(path):
    found = {}
    for line in python(READ, str(path)).splitlines():
        cell, layer, box = line.split(" ", 2)
        found[(cell, layer)] = box
    return found


def run(path):
    return subprocess.run([PYTHON, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_rhigh_gets_nsd_and_extblock(tmp_path):
    gds = tmp_path / "cell.gds"
    python(WRITE, str(gds), "rhigh_ABC123", "rppd_XYZ", "other")
    result = run(gds)
    assert result.returncode == 0, result.stderr
    found = layers(gds)
    # nSD over the pSD, EXTBlock over pSD and SalBlock together
    assert found[("rhigh_ABC123", "7/0")] == "(-430,-23760;430,23760)"
    assert found[("rhigh_ABC123", "111/0")] == "(-450,-23760;450,23760)"
    assert found[("rppd_XYZ", "7/0")] == "none"
    assert found[("rppd_XYZ", "111/0")] == "(-450,-23760;450,23760)"
    assert found[("other", "7/0")] == found[("other", "111/0")] == "none"
    assert found[("top", "7/0")] == "none"


def test_gds_without_resistor_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    python(WRITE, str(gds), "cap_cmim_ABC")
    result = run(gds)
    assert result.returncode != 0
    assert "no rhigh or rppd cell" in result.stderr


@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "layout").glob("fujclamp_*.tcl")))
def test_marker_only_where_rhigh_is_drawn(cell):
    # a script that draws rhigh or rppd, itself or through the shared rhigh
    # string of layout/common.tcl, asks for the step, and only such a one
    text = (ROOT / "layout" / f"{cell}.tcl").read_text()
    draws = any(name in text for name in ("sg13g2::rhigh", "sg13g2::rppd", "rhigh_segments"))
    asks = "\n# magic_gds: resistor_layers\n" in text
    assert draws == asks, cell
