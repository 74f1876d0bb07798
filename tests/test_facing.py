# ---------------------------------------------------------------------------
# test_facing.py  -  known-answer layouts for the facing-net script
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "facing.py"

METAL1       = (8, 0)
METAL3       = (30, 0)
METAL3_LABEL = (30, 25)
WIDTH        = 3.0
LENGTH       = 10.0


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def write_gds(path, lines):
    """A column WIDTH wide: a Metal1 rail across it and labelled Metal3 lines (name, x1, x2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, WIDTH, 0.3))
    for name, x1, x2 in lines:
        top.shapes(layout.layer(*METAL3)).insert(db.DBox(x1, 0, x2, LENGTH))
        top.shapes(layout.layer(*METAL3_LABEL)).insert(db.DText(name, (x1 + x2) / 2, 1.0))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, cwd=ROOT)


def pairs(result):
    """Assembly title to {(layer, left, right): (space, run)}."""
    assert result.returncode == 0, result.stderr
    tables, title = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("# "):
            title = line[2:]
            tables[title] = {}
        elif line and not line.startswith("layer"):
            layer, left, right, _, space, run_length = line.split()
            tables[title][(layer, left, right)] = (float(space), float(run_length))
    return tables


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_spacing_of_each_assembly(tmp_path):
    # WBL 0.1 um from the left edge, WBLB 0.3 um from the right edge
    tables = pairs(run(write_gds(tmp_path / "column.gds",
                                 [("WBL", 0.1, 0.3), ("WBLB", 2.5, 2.7)])))
    assert tables["unmirrored"] == {("Metal3", "wblb", "wbl"): (0.4, LENGTH)}
    assert tables["mirrored, right edges"] == {("Metal3", "wblb", "wblb"): (0.6, LENGTH)}
    assert tables["mirrored, left edges"] == {("Metal3", "wbl", "wbl"): (0.2, LENGTH)}


def test_shielded_pair_is_left_out(tmp_path):
    tables = pairs(run(write_gds(tmp_path / "column.gds",
                                 [("WBL", 0.1, 0.3), ("WBLB", 2.2, 2.4), ("RBL", 2.6, 2.8)])))
    assert tables["unmirrored"] == {("Metal3", "rbl", "wbl"): (0.3, LENGTH)}


def test_widest_gap(tmp_path):
    path = write_gds(tmp_path / "column.gds", [("WBL", 0.1, 0.3), ("WBLB", 2.5, 2.7)])
    assert pairs(run(path, "--within", "0.5"))["mirrored, right edges"] == {}


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 1
    assert "no GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "column.gds"
    path.write_bytes(b"not a stream file")
    result = run(path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
