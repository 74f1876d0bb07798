# ---------------------------------------------------------------------------
# test_screen_model.py  -  known answers of the screen-window model
# ---------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.margins import MarginError
from model import screen, screen_bench, screen_window
from model.screen import Curve, ScreenError
from model.screen_window import WindowError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"ss_cold": ("ss", 1.08, -40.0), "ff_hot": ("ff", 1.32, 105.0)}


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("wm0, k1, k2", [(0.40, 0.95, 0.30), (0.31, 1.05, -0.20)])
def test_fit_returns_the_coefficients_of_exact_points(wm0, k1, k2):
    underdrives = [0.025 * step for step in range(9)]
    margins = [wm0 - k1 * dv - k2 * dv ** 2 for dv in underdrives]
    curve, residuals = screen.fit(underdrives, margins)
    assert (curve.wm0, curve.k1, curve.k2) == pytest.approx((wm0, k1, k2), abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-12


def test_fit_residuals_carry_the_sign_of_the_point():
    underdrives = [0.0, 0.1, 0.2, 0.3]
    margins = [0.4 - dv for dv in underdrives]
    margins[2] += 2e-3
    _, residuals = screen.fit(underdrives, margins)
    assert residuals[2] > 0 and np.argmax(np.abs(residuals)) == 2


@pytest.mark.parametrize("underdrives, margins", [
    ([0.0, 0.1, 0.2], [0.4, 0.3, 0.2]),
    ([0.05, 0.1, 0.2, 0.3], [0.4, 0.3, 0.2, 0.1]),
    ([0.0, 0.1, 0.1, 0.3], [0.4, 0.3, 0.3, 0.1]),
    ([0.0, 0.1, 0.2, 0.3], [0.4, math.nan, 0.2, 0.1]),
    ([0.0, 0.1, 0.2, 0.3], [0.4, 0.3, 0.2]),
])
def test_unusable_points_are_refused(underdrives, margins):
    with pytest.raises(ScreenError):
        screen.fit(underdrives, margins)


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def test_a_straight_curve_fails_a_cell_after_its_margin_over_the_slope():
    assert screen.failing_underdrive(Curve(0.4, 1.0, 0.0), 0.1) == pytest.approx(0.1, rel=1e-12)
    assert screen.failing_underdrive(Curve(0.4, 2.0, 0.0), 0.1) == pytest.approx(0.05, rel=1e-12)


def test_a_bent_curve_fails_a_cell_at_the_root():
    # dV^2 + 0.5 dV = 0.2 at dV = 0.26235
    curve = Curve(0.4, 0.5, 1.0)
    failing = screen.failing_underdrive(curve, 0.2)
    assert failing == pytest.approx((-0.5 + math.sqrt(0.25 + 0.8)) / 2, rel=1e-12)
    assert screen.boundary_margin(curve, failing, 0.2) == pytest.approx(0.0, abs=1e-12)

    # a curve flattening out takes the first crossing, not the second
    flattening = Curve(0.4, 1.0, -1.0)
    first = screen.failing_underdrive(flattening, 0.2)
    assert first == pytest.approx((1 - math.sqrt(1 - 0.8)) / 2, rel=1e-12)
    assert screen.boundary_margin(flattening, first, 0.2) == pytest.approx(0.0, abs=1e-12)


def test_boundary_cell_follows_the_nominal_curve_shifted():
    curve = Curve(0.4, 1.0, 0.5)
    assert screen.margin(curve, 0.2) == pytest.approx(0.18, rel=1e-12)
    assert screen.boundary_margin(curve, 0.2, 0.1) == pytest.approx(-0.12, rel=1e-12)


def test_window_runs_from_catch_to_no_overkill():
    catch, overkill = screen.window(Curve(0.4, 1.0, 0.0))
    assert (catch, overkill) == pytest.approx((0.1, 0.2), rel=1e-12)
    catch, overkill = screen.window(Curve(0.4, 1.0, 0.0), weak=0.05, specified=0.15)
    assert (catch, overkill) == pytest.approx((0.05, 0.15), rel=1e-12)


def test_no_window_without_a_boundary_cell_of_the_specified_margin():
    assert screen.window(Curve(0.2, 1.0, 0.0)) is None
    assert screen.window(Curve(0.201, 1.0, 0.0)) is not None


@pytest.mark.parametrize("curve, margin_at_zero", [
    (Curve(0.4, 0.5, -1.0), 0.2),       # bends back up before losing 200 mV
    (Curve(0.4, -0.1, 0.0), 0.1),       # rises
    (Curve(0.4, 1.0, 0.0), 0.0),
])
def test_a_cell_that_is_never_failed_is_refused(curve, margin_at_zero):
    with pytest.raises(ScreenError):
        screen.failing_underdrive(curve, margin_at_zero)


def test_weak_threshold_must_lie_below_the_specified_margin():
    with pytest.raises(ScreenError):
        screen.window(Curve(0.4, 1.0, 0.0), weak=0.2, specified=0.1)


@pytest.mark.parametrize("values", [(0.0, 1.0, 0.0), (math.nan, 1.0, 0.0), (0.4, "1", 0.0),
                                    (0.4, 1.0, True)])
def test_bad_curve_is_refused(values):
    with pytest.raises(ScreenError):
        Curve(*values)


def test_missing_or_garbled_figure_is_refused():
    figures = screen.to_figures(Curve(0.4, 0.95, 0.1))
    assert screen.from_figures(figures) == Curve(0.4, 0.95, 0.1)
    for name in figures:
        with pytest.raises(ScreenError, match=name):
            screen.from_figures({key: value for key, value in figures.items() if key != name})
    with pytest.raises(ScreenError):
        screen.from_figures(dict(figures, k1="0.95"))


# ---------------------------------------------------------------------------
# Block bench
# ---------------------------------------------------------------------------

def write_sweep(trip, vdd=1.2, step=2e-3):
    """Bitline, written node and opposite node of a cell that flips at trip."""
    bitline = np.arange(vdd, -step / 2, -step)
    low_side = np.where(bitline > trip, vdd, 0.0)
    return bitline, low_side, vdd - low_side


def test_trip_of_a_sweep_that_flips():
    bitline, low_side, high_side = write_sweep(0.301)
    assert screen_bench.trip_or_none(bitline, low_side, high_side) == pytest.approx(0.301,
                                                                                   abs=2e-3)


def test_a_sweep_that_never_flips_is_not_written():
    bitline, low_side, high_side = write_sweep(-0.1)
    assert screen_bench.trip_or_none(bitline, low_side, high_side) is None


def test_a_sweep_that_starts_in_the_written_state_is_refused():
    bitline, low_side, high_side = write_sweep(-0.1)
    with pytest.raises(MarginError):
        screen_bench.trip_or_none(bitline, high_side, low_side)


def test_margin_is_the_lower_trip_up_to_the_first_unwritten_point():
    underdrives = [0.0, 0.1, 0.2, 0.3]
    found = [(0.40, 0.42), (0.33, 0.30), (None, 0.2), (0.1, 0.1)]
    kept, margins = screen_bench.written_margins(underdrives, found)
    assert kept == [0.0, 0.1]
    assert margins == [0.40, 0.30]


def test_figures_of_a_straight_nominal_curve():
    underdrives = [0.025 * step for step in range(13)]
    found = [(0.4 - dv, 0.41 - dv) if dv < 0.4 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found)
    assert printed["write_margin_mv"] == pytest.approx(400.0)
    assert printed["k1"] == pytest.approx(1.0, abs=1e-9)
    assert printed["dv_catch_mv"] == pytest.approx(100.0, abs=1e-6)
    assert printed["dv_overkill_mv"] == pytest.approx(200.0, abs=1e-6)
    assert printed["window_mv"] == pytest.approx(100.0, abs=1e-6)


def test_a_weak_nominal_cell_prints_no_window():
    underdrives = [0.025 * step for step in range(13)]
    found = [(0.15 - dv, 0.15 - dv) if dv < 0.15 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found)
    assert printed["fit_points"] == 6 and "k1" in printed
    assert "dv_catch_mv" not in printed

    found = [(0.06 - dv, 0.06 - dv) if dv < 0.06 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found)
    assert printed["fit_points"] == 3 and "k1" not in printed


def test_a_cell_unwritten_at_full_wordline_fails():
    with pytest.raises(ScreenError):
        screen_bench.figures([0.0, 0.1, 0.2, 0.3], [(None, 0.3)] * 4)


def test_deck_steps_the_wordline_below_the_supply():
    deck = screen_bench.trip_deck(Path("h.spice"), Path("n.spice"), 1.08, [0.0, 0.05])
    assert "alter vwwl dc = 1.080000" in deck and "alter vwwl dc = 1.030000" in deck
    assert deck.count("dc vwbl 1.080000 0 -0.002") == 2
    assert "wrdata write1_01.dat v(wblb)" in deck
    assert "v(xzero.q)={vdd}" in deck and "v(xone.q)=0" in deck


def test_bench_without_signoff_fails_and_prints_no_figure():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.screen_bench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# ---------------------------------------------------------------------------
# Window over the grid and the cell-level checks
# ---------------------------------------------------------------------------

def block_figures(wm0, k1=1.0):
    return dict(screen.to_figures(Curve(wm0, k1, 0.0)), write_margin_mv=wm0 * 1e3)


def test_common_window_takes_the_highest_catch_and_the_lowest_overkill(monkeypatch):
    monkeypatch.setattr(screen_window, "TEMPERATURES", [-40, 125])
    for slopes in ((1.0, 0.8), (0.8, 1.0)):
        grid = {("ss", 1.08, float(temperature)): block_figures(0.4, slope)
                for temperature, slope in zip([-40, 125], slopes)}
        catch, overkill = screen_window.common_window(grid, "ss", 1.08)
        assert catch == pytest.approx(0.125, rel=1e-9)
        assert overkill == pytest.approx(0.2, rel=1e-9)
    grid[("ss", 1.08, 125.0)] = block_figures(0.19)
    assert screen_window.common_window(grid, "ss", 1.08) is None


def test_a_point_without_the_fit_needs_a_weak_nominal_cell():
    assert screen_window.judge({"write_margin_mv": 120.0}) is None
    with pytest.raises(WindowError):
        screen_window.judge({"write_margin_mv": 250.0})
    with pytest.raises(WindowError):
        screen_window.judge({})


CHECK_OUTPUT = """\
$ signoff sim signoff/novatestsram.toml screen_cell --corner ss_cold --at vdd=1.08
screen_cell ss_cold vdd=1.08: dv_catch_ideal_mv=89.5, dv_overkill_ideal_mv=176.0
screen_cell ff_hot temp=105.0 vdd=1.08: dv_catch_ideal_mv=92.0, dv_overkill_ideal_mv=195.5
screen_cell ff_hot: the command of bench screen_cell exited with 1
Not a sign-off.
"""


def test_check_lines_are_keyed_by_corner_supply_and_own_temperature():
    points = screen_window.parse_results(CHECK_OUTPUT, "screen_cell", CORNERS)
    assert points[("ss_cold", 1.08, -40.0)] == {"dv_catch_ideal_mv": 89.5, "dv_overkill_ideal_mv": 176.0}
    assert points[("ff_hot", 1.08, 105.0)]["dv_overkill_ideal_mv"] == 195.5
    assert points[("ff_hot", 1.32, 105.0)] == "the command of bench screen_cell exited with 1"
    with pytest.raises(WindowError):
        screen_window.parse_results(CHECK_OUTPUT.replace("ss_cold", "nokit"), "screen_cell",
                                    CORNERS)
    with pytest.raises(WindowError):
        screen_window.parse_results("screen_cell ss_cold: dv_catch_ideal_mv=8x", "screen_cell",
                                    CORNERS)


def test_check_table_gives_model_less_transistors():
    found = {"ss_cold": block_figures(0.31, 1.0), "ff_hot": block_figures(0.47, 0.8)}
    checks = screen_window.parse_results(CHECK_OUTPUT, "screen_cell", CORNERS)
    checks = {"ss_cold": checks[("ss_cold", 1.08, -40.0)],
              "ff_hot": checks[("ff_hot", 1.08, 105.0)]}
    rows = screen_window.check_table(found, checks, CORNERS).splitlines()
    assert rows[2] == "| ss_cold | -40 | 100.0 | 89.5 | +10.5 | 200.0 | 176.0 | +24.0 |"
    assert rows[3] == "| ff_hot | 105 | 125.0 | 92.0 | +33.0 | 250.0 | 195.5 | +54.5 |"


@pytest.mark.parametrize("figures", ["the command of bench screen_cell exited with 1",
                                     {"dv_catch_ideal_mv": 90.0}, {"dv_overkill_ideal_mv": 190.0},
                                     {"dv_catch_ideal_mv": math.nan, "dv_overkill_ideal_mv": 190.0}])
def test_a_failed_or_garbled_check_run_is_refused(figures):
    with pytest.raises(WindowError):
        screen_window.transistor_judge(figures)


def test_grid_collection_fails_on_a_missing_point(tmp_path):
    folder = tmp_path / "spec" / "screen_blocks" / "ss_cold_temp_-40.0_vdd_1.08" / "screen"
    folder.mkdir(parents=True)
    point = {"signoff_corner": "ss_cold", "signoff_process": "ss", "signoff_vdd": "1.08",
             "signoff_temp": "-40.0"}
    (folder / "figures.json").write_text(json.dumps({"point": point,
                                                     "figures": block_figures(0.31)}))
    keys = [("ss", 1.08, -40.0)]
    assert screen_window.collect(tmp_path, keys, "")[keys[0]]["k1"] == 1.0
    with pytest.raises(WindowError):
        screen_window.collect(tmp_path, keys + [("ff", 1.08, -40.0)], "signoff output")


def test_cost_needs_every_run_counted():
    runs = {1: {"cpu_s": 60.0, "iterations": 10}, 2: {"cpu_s": 30.0, "iterations": 5}}
    assert screen_window.cost(runs) == (1.5, 15)
    with pytest.raises(WindowError):
        screen_window.cost({1: {"cpu_s": 60.0}})


def test_corner_table_reads_the_limits():
    corners = screen_window.corner_table()
    assert corners["ss_cold"] == ("ss", 1.08, -40.0)
    assert corners["ff_hot"] == ("ff", 1.32, 105.0)
