# ------------------------------------------------------------------
# tables.py   reading of the committed sweep tables
# ------------------------------------------------------------------
import csv
import math
from pathlib import Path

from .waves import MeasureError


def load_table(path, names):
    """Rows of a CSV table under its header line, each a dict of text; every named column must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if len(rows) < 2:
        raise MeasureError(f"{path}: no rows under the header")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}, row {number}: {len(row)} fields, not {len(header)}")
        table.append(dict(zip(header, row)))
    return table


def number(path, row, name):
    try:
        value = float(row[name])
    except ValueError:
        raise MeasureError(f"{path}: {name} {row[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value
