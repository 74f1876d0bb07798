# ---------------------------------------------------------------------------
# test_compare.py  -  side-by-side figures of two settings
# ---------------------------------------------------------------------------

import pytest

from meas import compare


def run(root, bench, corner, figures, iterations=1000, log_extra=""):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# comment = not a figure"] + [f"{name} = {value}" for name, value in figures.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"{log_extra}Total iterations = {iterations}\n")


def verdicts(rows):
    return {(bench, corner, name): verdict for bench, corner, name, _, _, verdict in rows}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_each_rule(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    run(before, "march", "tt", {"pass": 1, "done_ns": 3220.3, "cpu_s": 900})
    run(after, "march", "tt", {"pass": 1, "done_ns": 3220.9, "cpu_s": 600}, iterations=700)
    run(before, "readback", "tt", {"bits_right": 512, "idd_avg_ua": 61.9,
                                   "rbl_read1_min_mv": 1080})
    run(after, "readback", "tt", {"bits_right": 511, "idd_avg_ua": 60.0,
                                  "rbl_read1_min_mv": 1075})
    rows, misses = compare.compare(before, after)
    found = verdicts(rows)
    assert found[("march", "tt", "pass")] is True
    assert found[("march", "tt", "done_ns")] is True
    assert found[("march", "tt", "cpu_s")] is None
    assert found[("march", "tt", "iterations")] is None
    assert found[("readback", "tt", "bits_right")] is False
    assert found[("readback", "tt", "idd_avg_ua")] is False      # 3.1 % lower
    assert found[("readback", "tt", "rbl_read1_min_mv")] is True
    assert misses == 2


def test_bounds_in_both_directions(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    run(before, "march", "tt", {"done_ns": 3220.3, "idd_na": 100.0})
    run(after, "march", "tt", {"done_ns": 3219.2, "idd_na": 101.9})
    found = verdicts(compare.compare(before, after)[0])
    assert found[("march", "tt", "done_ns")] is False
    assert found[("march", "tt", "idd_na")] is True
    found = verdicts(compare.compare(after, before)[0])
    assert found[("march", "tt", "done_ns")] is False
    assert found[("march", "tt", "idd_na")] is True


def test_timestep_too_small_is_a_miss(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    run(before, "march", "ss_cold", {"pass": 1})
    run(after, "march", "ss_cold", {"pass": 1}, log_extra="doAnalyses: TRAN:  Timestep too small\n")
    rows, misses = compare.compare(before, after)
    assert verdicts(rows)[("march", "ss_cold", "timestep_too_small")] is False
    assert misses == 1


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_run_or_figure_is_a_miss(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    run(before, "march", "tt", {"pass": 1, "writes": 80})
    run(before, "march", "ff_hot", {"pass": 1})
    run(after, "march", "tt", {"pass": 1})
    rows, misses = compare.compare(before, after)
    found = verdicts(rows)
    assert found[("march", "ff_hot", "run")] is False
    assert found[("march", "tt", "writes")] is False
    assert misses == 2


def test_garbled_figure_fails(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    run(before, "march", "tt", {"pass": "yes"})
    run(after, "march", "tt", {"pass": 1})
    with pytest.raises(compare.CompareError):
        compare.compare(before, after)


def test_empty_folder_fails(tmp_path):
    (tmp_path / "before" / "spec").mkdir(parents=True)
    run(tmp_path / "after", "march", "tt", {"pass": 1})
    with pytest.raises(compare.CompareError):
        compare.compare(tmp_path / "before", tmp_path / "after")


def test_spread_held_in_points(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    run(before, "readback", "sf_cold", {"idd_block_spread_pct": 7.9})
    run(after, "readback", "sf_cold", {"idd_block_spread_pct": 6.0})
    assert verdicts(compare.compare(before, after)[0])[
        ("readback", "sf_cold", "idd_block_spread_pct")] is True
    run(after, "readback", "sf_cold", {"idd_block_spread_pct": 5.8})
    assert verdicts(compare.compare(before, after)[0])[
        ("readback", "sf_cold", "idd_block_spread_pct")] is False
