# ------------------------------------------------------------------
# layout_rules.py   latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------
"""Measure two of the kit's rules on built GDS files and print the worst case.

usage: layout_rules.py GDS [GDS ...]

LU.b: every point of an N+ area outside an n-well must lie within 20 um of
a substrate tie. A tie here is p+ Activ outside an n-well that holds at
least one contact under Metal1; the kit's own deck also counts an
uncontacted p+ area, and passes an N+ area of which any part is near a tie.

Wide-metal spacing: the space beside a metal part wider than a threshold,
over a parallel run longer than a threshold.

Exit status 1 when a rule is broken, 2 when a file is missing or cannot
be read or holds no cell.
"""
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, NSD, PSD, CONT, NWELL = (1, 0), (7, 0), (14, 0), (6, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_DISTANCE = 20.0
GRID = 0.1

# layer, width above, run above, least space (um)
SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------
def boxes(area, dbu):
    """Boxes of a Manhattan region, in um, as an (n, 4) array."""
    pieces = area.decompose_trapezoids_to_region()
    rows = [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in pieces.each())]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def sample_points(area, dbu):
    """Grid points inside a region plus every corner of its polygons, in um."""
    points = []
    for x0, y0, x1, y1 in boxes(area, dbu):
        xs = np.append(np.arange(x0, x1, GRID), x1)
        ys = np.append(np.arange(y0, y1, GRID), y1)
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.vstack(points) if points else np.empty((0, 2))


def distance_to_boxes(points, targets):
    """Euclidean distance from each point to the nearest box."""
    best = np.full(len(points), np.inf)
    for start in range(0, len(targets), 256):
        chunk = targets[start:start + 256]
        dx = np.maximum(0, np.maximum(chunk[None, :, 0] - points[:, None, 0], points[:, None, 0] - chunk[None, :, 2]))
        dy = np.maximum(0, np.maximum(chunk[None, :, 1] - points[:, None, 1], points[:, None, 1] - chunk[None, :, 3]))
        best = np.minimum(best, np.hypot(dx, dy).min(axis=1))
    return best


def tie_distance(layout, top):
    """Worst distance from N+ Activ outside an n-well to a contacted tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    contacted = region(layout, top, CONT) & region(layout, top, METAL["Metal1"])
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).merged()
    ties = db.Region([polygon for polygon in ties.each() if not (db.Region(polygon) & contacted).is_empty()])
    if n_plus.is_empty():
        return None, None
    if ties.is_empty():
        return float("inf"), None
    points = sample_points(n_plus, dbu)
    distance = distance_to_boxes(points, boxes(ties, dbu))
    worst = int(np.argmax(distance))
    return float(distance[worst]), tuple(points[worst])


# ------------------------------------------------------------------
# wide-metal spacing
# ------------------------------------------------------------------
def wide_spacing(layout, top, name, width, run):
    """Least space beside parts of a metal wider than width, over runs longer than run."""
    dbu = layout.dbu
    metal = region(layout, top, METAL[name])
    if metal.is_empty():
        return None, None
    half = int(round(width / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, None
    near = wide.sized(1)
    search = int(round(max(10 * width, 5.0) / dbu))
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, None, None)
    best, where = None, None
    for pair in pairs.each():
        length = min(pair.first.length(), pair.second.length()) * dbu
        if length <= run:
            continue
        # An edge counts as the wide part's only where it runs along it, not
        # where a narrow finger merely ends on a wide bus.
        if not any((db.Edges([edge]) & near).length() > 2 for edge in (pair.first, pair.second)):
            continue
        space = pair.distance() * dbu
        if best is None or space < best:
            best, where = space, (pair.first.p1.x * dbu, pair.first.p1.y * dbu)
    return best, where


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
def check(path):
    """Lines of the report and whether every rule held."""
    layout, top = read(path)
    name = top.name
    lines = []
    held = True
    distance, at = tie_distance(layout, top)
    if distance is None:
        lines.append(f"{name} LU.b: no N+ Activ outside an n-well, nothing to measure")
    elif at is None:
        lines.append(f"{name} LU.b: N+ Activ but no contacted substrate tie: broken")
        held = False
    else:
        verdict = "met" if distance <= TIE_DISTANCE else "broken"
        held &= distance <= TIE_DISTANCE
        lines.append(f"{name} LU.b: worst {distance:.2f} um at ({at[0]:.2f}, {at[1]:.2f}), "
                     f"limit {TIE_DISTANCE:.0f} um: {verdict}")
    for metal, width, run, least in SPACING:
        space, at = wide_spacing(layout, top, metal, width, run)
        rule = f"{name} {metal} beside width > {width:g} um, run > {run:g} um"
        if space is None:
            lines.append(f"{rule}: no such pair")
            continue
        verdict = "met" if space >= least - 1e-6 else "broken"
        held &= space >= least - 1e-6
        lines.append(f"{rule}: worst {space:.3f} um at ({at[0]:.2f}, {at[1]:.2f}), limit {least:g} um: {verdict}")
    return lines, held


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: layout_rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            lines, held = check(path)
        except RuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            status = 2
            continue
        for line in lines:
            print(f"layout_rules: {line}")
        if not held and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
