# ------------------------------------------------------------------
# test_layout_rules.py   known-answer layouts for the own rule script
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from gds_cases import CASES, write

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, PSD, CONT, METAL1, METAL2, NWELL = (1, 0), (14, 0), (6, 0), (8, 0), (10, 0), (31, 0)


@pytest.fixture(scope="module")
def rules():
    spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------
# small layouts, written into tests/cases
# ------------------------------------------------------------------
def tie(x0, y0, contacted=True):
    """A 1 um square p+ tie, with a contact under Metal1 or bare."""
    shapes = [(ACTIV, x0, y0, x0 + 1, y0 + 1), (PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)]
    if contacted:
        shapes += [(CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58), (METAL1, x0 + 0.2, y0 + 0.2, x0 + 0.8, y0 + 0.8)]
    return shapes


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------
def test_known_tie_distance(rules):
    # N+ from x 0 to 4, tie from x 14 to 15: the far corner is 14 um away
    path = write("lub_known", n_plus(0, 0, 4, 1) + tie(14, 0))
    layout, top = rules.read(path)
    distance, at = rules.tie_distance(layout, top)
    assert distance == pytest.approx(14.0, abs=0.01)
    assert at[0] == pytest.approx(0.0, abs=0.01)


def test_tie_distance_in_both_orders(rules):
    # the tie left of the N+ in one case, right in the other, at unequal gaps
    left = write("lub_left", tie(0, 0) + n_plus(6, 0, 9, 1))
    right = write("lub_right", n_plus(0, 0, 3, 1) + tie(11, 0))
    assert rules.tie_distance(*rules.read(left))[0] == pytest.approx(8.0, abs=0.01)
    assert rules.tie_distance(*rules.read(right))[0] == pytest.approx(11.0, abs=0.01)


def test_nearest_of_two_ties_counts(rules):
    # ties from x 0 to 1 and 29 to 30 with the N+ between them: the middle
    # is 14 um from each, the ends of the N+ much less
    path = write("lub_two", tie(0, 0) + n_plus(3, 0, 27, 1) + tie(29, 0))
    distance, at = rules.tie_distance(*rules.read(path))
    assert distance == pytest.approx(14.0, abs=0.06)
    assert at[0] == pytest.approx(15.0, abs=0.1)


def test_far_tie_breaks_the_rule(rules):
    path = write("lub_far", n_plus(0, 0, 2, 1) + tie(25, 0))
    lines, held = rules.check(path)
    assert not held
    assert "LU.b: worst 25.00 um" in lines[0] and lines[0].endswith("broken")


def test_uncontacted_tie_is_no_tie(rules):
    # a bare p+ square beside the N+, a contacted one far off
    path = write("lub_bare", tie(3, 0, contacted=False) + n_plus(0, 0, 2, 1) + tie(30, 0))
    distance, _ = rules.tie_distance(*rules.read(path))
    assert distance == pytest.approx(30.0, abs=0.01)
    alone = write("lub_bare_alone", tie(3, 0, contacted=False) + n_plus(0, 0, 2, 1))
    lines, held = rules.check(alone)
    assert not held and "no contacted substrate tie" in lines[0]


def test_n_plus_in_a_well_is_not_measured(rules):
    path = write("lub_well", n_plus(0, 0, 2, 1) + [(NWELL, -1, -1, 3, 2)] + tie(40, 0))
    distance, _ = rules.tie_distance(*rules.read(path))
    assert distance is None


# ------------------------------------------------------------------
# wide-metal spacing
# ------------------------------------------------------------------
def test_known_wide_spacing(rules):
    # a 2 um wide Metal2 bar 0.5 um from a thin line over a 5 um run
    path = write("metal_known", [(METAL2, 0, 0, 5, 2), (METAL2, 0, 2.5, 5, 2.7)])
    space, _ = rules.wide_spacing(*rules.read(path), "Metal2", 0.39, 1.0)
    assert space == pytest.approx(0.5, abs=1e-3)


def test_wide_spacing_in_both_orders(rules):
    # the wide bar above the line in one case, below in the other, at unequal gaps
    above = write("metal_above", [(METAL2, 0, 0, 5, 0.2), (METAL2, 0, 0.3, 5, 2.3)])
    below = write("metal_below", [(METAL2, 0, 0, 5, 2), (METAL2, 0, 2.2, 5, 2.4)])
    layout, top = rules.read(above)
    assert rules.wide_spacing(layout, top, "Metal2", 0.39, 1.0)[0] == pytest.approx(0.1, abs=1e-3)
    lines, held = rules.check(above)
    assert not held
    layout, top = rules.read(below)
    assert rules.wide_spacing(layout, top, "Metal2", 0.39, 1.0)[0] == pytest.approx(0.2, abs=1e-3)


def test_short_run_and_narrow_lines_are_not_wide_spacing(rules):
    # a wide bar 0.2 um from a 0.8 um stub, and far off two thin lines 0.2 um apart
    path = write("metal_short", [(METAL2, 0, 0, 5, 2), (METAL2, 1, 2.2, 1.8, 2.4),
                                 (METAL2, 0, 30, 5, 30.2), (METAL2, 0, 30.4, 5, 30.6)])
    space, _ = rules.wide_spacing(*rules.read(path), "Metal2", 0.39, 1.0)
    assert space is None


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------
def test_missing_gds_fails(rules):
    assert rules.main([str(CASES / "no_such_cell.gds")]) == 2


def test_unreadable_gds_fails(rules):
    CASES.mkdir(exist_ok=True)
    garbled = CASES / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n")
    assert rules.main([str(garbled)]) == 2


def test_broken_rule_fails(rules):
    path = write("lub_exit", n_plus(0, 0, 2, 1) + tie(25, 0))
    assert rules.main([str(path)]) == 1
