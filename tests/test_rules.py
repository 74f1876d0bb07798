# ---------------------------------------------------------------------------
# test_rules.py  -  known-answer layouts for the layout rule script
# ---------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
TOPMETAL2 = (134, 0)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(tmp_path, boxes):
    result = run(write_gds(tmp_path / "case.gds", boxes))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return float(values["tie_distance_um"]), int(values["spacing_errors"])


def tie(x=0.0):
    # tall P+ strip at x, so the distance to it is horizontal
    return [(ACTIV, (x, -50, x + 1, 50)), (PSD, (x - 0.5, -51, x + 1.5, 51))]


def nplus(far_x, y=0.0):
    # 0.5 um N+ box whose far edge is at far_x
    return [(ACTIV, (far_x - 0.5, y - 0.25, far_x, y + 0.25))]


def pair(layer, left, gap, right, run_length, wide_on_left=True):
    # two lines side by side, widths left and right, drawn from x = 0
    if not wide_on_left:
        left, right = right, left
    return [(layer, (0, 0, left, run_length)),
            (layer, (left + gap, 0, left + gap + right, run_length))]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_tie_distance(tmp_path, distance):
    measured, _ = figures(tmp_path, tie() + nplus(1 + distance))
    assert measured == pytest.approx(distance, abs=0.01)
    assert (measured <= 20) == (distance < 20)


def test_tie_distance_diagonal(tmp_path):
    # far corner of the N+ box 3 um across and 4 um up from the tie corner
    boxes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5)), (ACTIV, (3, 4, 4, 5))]
    measured, _ = figures(tmp_path, boxes)
    assert measured == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("order", [(12.0, 17.0), (17.0, 12.0)])
def test_tie_distance_worst_area(tmp_path, order):
    first, second = order
    measured, _ = figures(tmp_path, tie() + nplus(1 + first, y=-10) + nplus(1 + second, y=10))
    assert measured == pytest.approx(17.0, abs=0.01)


def test_tie_distance_ignores_nwell(tmp_path):
    boxes = tie() + nplus(1 + 10) + nplus(1 + 30) + [(NWELL, (29, -2, 33, 2))]
    measured, _ = figures(tmp_path, boxes)
    assert measured == pytest.approx(10.0, abs=0.01)


def test_tie_distance_without_tie(tmp_path):
    measured, _ = figures(tmp_path, nplus(5))
    assert measured > 1e5


def test_tie_distance_without_nplus(tmp_path):
    measured, _ = figures(tmp_path, tie())
    assert measured == 0


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

SPACING_CASES = [
    # layer,    left, gap,  right, run,  errors
    (METAL1,    0.40, 0.21, 0.25,   2.0, 1),
    (METAL1,    0.40, 0.23, 0.25,   2.0, 0),
    (METAL1,    0.25, 0.21, 0.25,   2.0, 0),
    (METAL1,    0.40, 0.21, 0.25,   0.9, 0),
    (METAL1,    0.40, 0.21, 0.40,   2.0, 1),
    (METAL1,   11.00, 0.21, 11.00, 12.0, 1),
    (METAL2,    0.50, 0.23, 0.25,   2.0, 1),
    (METAL2,    0.50, 0.25, 0.25,   2.0, 0),
    (METAL2,    0.35, 0.23, 0.25,   2.0, 0),
    (METAL1,   11.00, 0.59, 0.30,  12.0, 1),
    (METAL1,   11.00, 0.61, 0.30,  12.0, 0),
    (METAL1,   11.00, 0.59, 0.30,   9.0, 0),
    (TOPMETAL2, 6.00, 4.90, 2.00,  60.0, 1),
    (TOPMETAL2, 6.00, 5.10, 2.00,  60.0, 0),
]


@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("layer, left, gap, right, run_length, errors", SPACING_CASES)
def test_wide_spacing(tmp_path, layer, left, gap, right, run_length, errors, wide_on_left):
    boxes = pair(layer, left, gap, right, run_length, wide_on_left)
    _, measured = figures(tmp_path, boxes)
    assert measured == errors


def test_wide_spacing_both_sides(tmp_path):
    boxes = pair(METAL1, 0.40, 0.21, 0.25, 2.0) + [(METAL1, (-0.46, 0, -0.21, 2.0))]
    _, measured = figures(tmp_path, boxes)
    assert measured == 2


# ---------------------------------------------------------------------------
# Unusable input
# ---------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no GDS" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie())
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "nocell"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""


# ---------------------------------------------------------------------------
# The drawn column
# ---------------------------------------------------------------------------

def test_column_meets_both_rules():
    # the limits of rows rule_lu_b and rule_wide_space, which signoff judges
    # in the macro's configuration
    gds = ROOT / "build" / "gds" / "column.gds"
    assert gds.is_file(), "build/gds/column.gds is missing; run make gds"
    result = run(gds)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["tie_distance_um"]) <= 20.0
    assert int(values["spacing_errors"]) == 0
