# ------------------------------------------------------------------
# test_pnp_scaling.py   n-well geometry of the PNP scaling script
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from gds_cases import CASES, write

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pnp_scaling.py"
NWELL, METAL1 = (31, 0), (8, 0)


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("pnp_scaling", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sides_of_rectangle(script):
    assert script.sides(6.0, 10.0) == pytest.approx((3.0, 2.0))
    assert script.sides(29.98 * 51.24, 2 * (29.98 + 51.24)) == pytest.approx((51.24, 29.98))


def test_well_merges_overlapping_boxes(script):
    # two overlapping boxes make one 4 x 2 um well; the metal is not counted
    path = write("pnp_well_one", [(NWELL, 0, 0, 3, 2), (NWELL, 1, 0, 4, 2), (METAL1, 0, 0, 10, 10)])
    area, perimeter = script.well_of(path)
    assert area == pytest.approx(8.0)
    assert perimeter == pytest.approx(12.0)


@pytest.mark.parametrize("case", ["missing file", "two wells", "no well"])
def test_well_refuses_bad_layout(script, case):
    if case == "missing file":
        path = CASES / "pnp_well_absent.gds"
        path.unlink(missing_ok=True)
    elif case == "two wells":
        path = write("pnp_well_two", [(NWELL, 0, 0, 2, 2), (NWELL, 5, 0, 7, 2)])
    else:
        path = write("pnp_well_none", [(METAL1, 0, 0, 2, 2)])
    with pytest.raises(SystemExit):
        script.well_of(path)
