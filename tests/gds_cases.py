# ------------------------------------------------------------------
# gds_cases.py   small test layouts written into tests/cases
# ------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases"


def write(name, boxes):
    """A one-cell GDS from (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    CASES.mkdir(exist_ok=True)
    path = CASES / f"{name}.gds"
    layout.write(str(path))
    return path
