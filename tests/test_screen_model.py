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
from model.screen import Bitline, Curve, ScreenError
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


@pytest.mark.parametrize("vb0, g1, g2", [(0.099, 0.265, -0.14), (0.030, 0.10, 0.25)])
def test_bitline_fit_returns_the_coefficients_of_exact_points(vb0, g1, g2):
    underdrives = [-0.15 + 0.005 * step for step in range(91)]
    levels = [vb0 - g1 * dv - g2 * dv ** 2 for dv in underdrives]
    bitline, residuals = screen.fit_bitline(underdrives, levels)
    assert (bitline.vb0, bitline.g1, bitline.g2) == pytest.approx((vb0, g1, g2), abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-12
    assert screen.bitline_level(bitline, 0.1) == pytest.approx(vb0 - g1 * 0.1 - g2 * 0.01,
                                                               abs=1e-12)


@pytest.mark.parametrize("underdrives, levels", [
    ([0.0, 0.1, 0.2, 0.3], [0.10, 0.08, 0.05, 0.03]),
    ([-0.3, -0.2, -0.1, 0.0], [0.18, 0.15, 0.12, 0.10]),
    ([-0.1, 0.0, 0.1], [0.12, 0.10, 0.08]),
    ([-0.1, 0.0, 0.1, 0.2], [0.12, math.inf, 0.08, 0.05]),
])
def test_unusable_bitline_levels_are_refused(underdrives, levels):
    with pytest.raises(ScreenError):
        screen.fit_bitline(underdrives, levels)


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


# ---------------------------------------------------------------------------
# Window through the write driver
# ---------------------------------------------------------------------------

def test_a_driven_bitline_moves_the_edge_by_its_level_over_the_net_slope():
    # net (M - 0.05) - 0.75 dV
    curve, bitline = Curve(0.4, 1.0, 0.0), Bitline(0.05, 0.25, 0.0)
    assert screen.driver_failing_underdrive(curve, bitline, 0.2) == pytest.approx(0.2,
                                                                                 rel=1e-12)
    assert screen.driver_failing_underdrive(curve, bitline, 0.1) == pytest.approx(0.2 / 3,
                                                                                 rel=1e-12)
    catch, overkill = screen.driver_window(curve, bitline)
    assert (catch, overkill) == pytest.approx((0.2 / 3, 0.2), rel=1e-12)
    assert screen.window(curve) == pytest.approx((0.1, 0.2), rel=1e-12)


def test_a_bitline_above_the_margin_gives_a_negative_edge():
    # net (0.1 - 0.13) - 0.75 dV falls through zero at -40 mV
    curve, bitline = Curve(0.4, 1.0, 0.0), Bitline(0.13, 0.25, 0.0)
    assert screen.driver_failing_underdrive(curve, bitline, 0.1) == pytest.approx(-0.04,
                                                                                 rel=1e-12)
    assert screen.driver_failing_underdrive(curve, bitline, 0.2) == pytest.approx(0.07 / 0.75,
                                                                                 rel=1e-12)


@pytest.mark.parametrize("margin_at_zero", [0.1, 0.2])
def test_the_bent_driver_edge_is_where_the_trip_meets_the_bitline(margin_at_zero):
    curve, bitline = Curve(0.39, 0.97, -0.05), Bitline(0.12, 0.26, -0.14)
    edge = screen.driver_failing_underdrive(curve, bitline, margin_at_zero)
    trip = screen.boundary_margin(curve, edge, margin_at_zero)
    assert trip == pytest.approx(screen.bitline_level(bitline, edge), abs=1e-12)
    # written just below the edge, not just above it
    assert (screen.boundary_margin(curve, edge - 1e-3, margin_at_zero)
            > screen.bitline_level(bitline, edge - 1e-3))
    assert (screen.boundary_margin(curve, edge + 1e-3, margin_at_zero)
            < screen.bitline_level(bitline, edge + 1e-3))


def test_a_bitline_that_falls_faster_than_the_margin_is_refused():
    with pytest.raises(ScreenError):
        screen.driver_failing_underdrive(Curve(0.4, 0.3, 0.0), Bitline(0.15, 0.4, 0.0), 0.1)


def test_no_driver_window_without_a_boundary_cell_of_the_specified_margin():
    assert screen.driver_window(Curve(0.2, 1.0, 0.0), Bitline(0.05, 0.25, 0.0)) is None
    with pytest.raises(ScreenError):
        screen.driver_window(Curve(0.4, 1.0, 0.0), Bitline(0.05, 0.25, 0.0), weak=0.2,
                             specified=0.1)


def test_missing_or_garbled_bitline_figure_is_refused():
    figures = screen.bitline_to_figures(Bitline(0.099, 0.265, -0.14))
    assert figures["vb0_mv"] == pytest.approx(99.0)
    bitline = screen.bitline_from_figures(figures)
    assert (bitline.vb0, bitline.g1, bitline.g2) == pytest.approx((0.099, 0.265, -0.14),
                                                                  rel=1e-12)
    for name in figures:
        with pytest.raises(ScreenError, match=name):
            screen.bitline_from_figures({key: value for key, value in figures.items()
                                         if key != name})
    with pytest.raises(ScreenError):
        screen.bitline_from_figures(dict(figures, g1=math.nan))
    with pytest.raises(ScreenError):
        screen.bitline_from_figures(dict(figures, vb0_mv=None))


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


def driven(vb0=0.05, g1=0.25):
    """Write-driver sweep of a straight bitline over the bench's underdrives."""
    lowest, highest = screen_bench.DRIVER_UNDERDRIVES
    underdrives = np.linspace(lowest, highest, 91)
    return underdrives, vb0 - g1 * underdrives


def test_figures_of_a_straight_nominal_curve():
    underdrives = [0.025 * step for step in range(13)]
    found = [(0.4 - dv, 0.41 - dv) if dv < 0.4 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found, driven())
    assert printed["write_margin_mv"] == pytest.approx(400.0)
    assert printed["k1"] == pytest.approx(1.0, abs=1e-9)
    assert printed["dv_catch_mv"] == pytest.approx(100.0, abs=1e-6)
    assert printed["dv_overkill_mv"] == pytest.approx(200.0, abs=1e-6)
    assert printed["window_mv"] == pytest.approx(100.0, abs=1e-6)

    # net (M - 0.05) - 0.75 dV through the driver
    assert printed["vb0_mv"] == pytest.approx(50.0, abs=1e-6)
    assert printed["g1"] == pytest.approx(0.25, abs=1e-9)
    assert printed["dv_catch_driver_mv"] == pytest.approx(200 / 3, abs=1e-6)
    assert printed["dv_overkill_driver_mv"] == pytest.approx(200.0, abs=1e-6)
    assert printed["window_driver_mv"] == pytest.approx(400 / 3, abs=1e-6)


def test_a_bitline_above_the_weak_margin_prints_a_negative_catch():
    underdrives = [0.025 * step for step in range(13)]
    found = [(0.4 - dv, 0.41 - dv) if dv < 0.4 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found, driven(vb0=0.13))
    assert printed["dv_catch_driver_mv"] == pytest.approx(-40.0, abs=1e-6)

    # a catch below the driver sweep is an extrapolated bitline
    with pytest.raises(ScreenError, match="outside the driver sweep"):
        screen_bench.figures(underdrives, found, driven(vb0=0.25))


def test_a_weak_nominal_cell_prints_no_window():
    underdrives = [0.025 * step for step in range(13)]
    found = [(0.15 - dv, 0.15 - dv) if dv < 0.15 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found, driven())
    assert printed["fit_points"] == 6 and "k1" in printed and "vb0_mv" in printed
    assert "dv_catch_mv" not in printed and "dv_catch_driver_mv" not in printed

    found = [(0.06 - dv, 0.06 - dv) if dv < 0.06 else (None, None) for dv in underdrives]
    printed = screen_bench.figures(underdrives, found, driven())
    assert printed["fit_points"] == 3 and "k1" not in printed


def test_a_cell_unwritten_at_full_wordline_fails():
    with pytest.raises(ScreenError):
        screen_bench.figures([0.0, 0.1, 0.2, 0.3], [(None, 0.3)] * 4, driven())


def write_driver_sweep(path, vdd, underdrives, levels, columns="v-sweep v(wwl) v(wbl)"):
    rows = [f"{vdd - dv:.6e} {vdd - dv:.6e} {level:.6e}" for dv, level in zip(underdrives, levels)]
    path.write_text(columns + "\n" + "\n".join(rows) + "\n")


def test_driver_sweep_is_read_as_underdrives(tmp_path):
    path = tmp_path / "driver.dat"
    write_driver_sweep(path, 1.08, *driven())
    underdrives, levels = screen_bench.driven_bitline(path, 1.08)
    assert underdrives[0] == pytest.approx(-0.15, abs=1e-6)
    assert underdrives[-1] == pytest.approx(0.30, abs=1e-6)
    assert levels[0] == pytest.approx(0.05 + 0.25 * 0.15, abs=1e-6)


def test_a_short_or_garbled_driver_sweep_is_refused(tmp_path):
    path = tmp_path / "driver.dat"
    underdrives, levels = driven()
    write_driver_sweep(path, 1.08, underdrives[:60], levels[:60])
    with pytest.raises(ScreenError, match="wordline runs"):
        screen_bench.driven_bitline(path, 1.08)
    write_driver_sweep(path, 1.08, underdrives, levels, columns="v-sweep v(wwl) v(q)")
    with pytest.raises(MarginError):
        screen_bench.driven_bitline(path, 1.08)
    with pytest.raises(MarginError):
        screen_bench.driven_bitline(tmp_path / "none.dat", 1.08)


def test_driver_deck_holds_q_and_sweeps_the_wordline_down():
    deck = screen_bench.driver_deck(Path("h.spice"), Path("n.spice"), 1.08)
    assert "vq     xcell.q 0 0.756000" in deck
    assert "xwrite wbl wblb 0 vdd vdd vdd 0 write_driver" in deck
    assert "dc vwwl 1.230000 0.780000 -0.005" in deck
    assert "wrdata driver.dat v(wwl) v(wbl)" in deck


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

def block_figures(wm0, k1=1.0, vb0=0.05, g1=0.25):
    return dict(screen.to_figures(Curve(wm0, k1, 0.0)),
                **screen.bitline_to_figures(Bitline(vb0, g1, 0.0)), write_margin_mv=wm0 * 1e3)


def test_common_window_takes_the_highest_catch_and_the_lowest_overkill(monkeypatch):
    monkeypatch.setattr(screen_window, "TEMPERATURES", [-40, 125])
    for slopes in ((1.0, 0.8), (0.8, 1.0)):
        grid = {("ss", 1.08, float(temperature)): block_figures(0.4, slope)
                for temperature, slope in zip([-40, 125], slopes)}
        catch, overkill = screen_window.common_window(grid, "ss", 1.08, "ideal")
        assert (catch, overkill) == pytest.approx((0.125, 0.2), rel=1e-9)

        # through the driver the net slopes are 0.75 and 0.55
        catch, overkill = screen_window.common_window(grid, "ss", 1.08)
        assert (catch, overkill) == pytest.approx((0.05 / 0.55, 0.2), rel=1e-9)
    grid[("ss", 1.08, 125.0)] = block_figures(0.19)
    assert screen_window.common_window(grid, "ss", 1.08) is None


def test_common_driver_window_takes_the_highest_bitline_catch(monkeypatch):
    monkeypatch.setattr(screen_window, "TEMPERATURES", [-40, 125])
    for levels in ((0.05, 0.13), (0.13, 0.05)):
        grid = {("ff", 1.08, float(temperature)): block_figures(0.4, vb0=level)
                for temperature, level in zip([-40, 125], levels)}
        catch, overkill = screen_window.common_window(grid, "ff", 1.08)
        assert (catch, overkill) == pytest.approx((0.05 / 0.75, 0.07 / 0.75), rel=1e-9)


def test_a_point_without_the_fit_needs_a_weak_nominal_cell():
    for kind in screen_window.KINDS:
        assert screen_window.judge({"write_margin_mv": 120.0}, kind) is None
        with pytest.raises(WindowError):
            screen_window.judge({"write_margin_mv": 250.0}, kind)
        with pytest.raises(WindowError):
            screen_window.judge({}, kind)


def test_a_driver_window_needs_the_bitline_figures():
    figures = block_figures(0.4)
    assert screen_window.judge(figures, "driver") == pytest.approx((0.05 / 0.75, 0.2),
                                                                   rel=1e-9)
    del figures["vb0_mv"]
    assert screen_window.judge(figures, "ideal") == pytest.approx((0.1, 0.2), rel=1e-9)
    with pytest.raises(ScreenError, match="vb0_mv"):
        screen_window.judge(figures, "driver")
    with pytest.raises(WindowError):
        screen_window.judge(figures, "macro")


CHECK_OUTPUT = """\
$ signoff sim signoff/novatestsram.toml screen_cell --corner ss_cold --at vdd=1.08
screen_cell ss_cold vdd=1.08: dv_catch_ideal_mv=89.5, dv_overkill_ideal_mv=176.0, \
dv_catch_mv=20.0, wbl_catch_mv=75.3, dv_overkill_mv=151.2, wbl_overkill_mv=43.5
screen_cell ff_hot temp=105.0 vdd=1.08: dv_catch_ideal_mv=92.0, dv_overkill_ideal_mv=195.5, \
dv_catch_mv=-43.2, wbl_catch_mv=134.7, dv_overkill_mv=98.8, wbl_overkill_mv=96.9
screen_cell ff_hot: the command of bench screen_cell exited with 1
Not a sign-off.
"""


def checked_corners():
    checks = screen_window.parse_results(CHECK_OUTPUT, "screen_cell", CORNERS)
    return {"ss_cold": checks[("ss_cold", 1.08, -40.0)],
            "ff_hot": checks[("ff_hot", 1.08, 105.0)]}


def test_check_lines_are_keyed_by_corner_supply_and_own_temperature():
    points = screen_window.parse_results(CHECK_OUTPUT, "screen_cell", CORNERS)
    assert points[("ss_cold", 1.08, -40.0)]["dv_overkill_ideal_mv"] == 176.0
    assert points[("ss_cold", 1.08, -40.0)]["dv_catch_mv"] == 20.0
    assert points[("ff_hot", 1.08, 105.0)]["dv_catch_mv"] == -43.2
    assert points[("ff_hot", 1.32, 105.0)] == "the command of bench screen_cell exited with 1"
    with pytest.raises(WindowError):
        screen_window.parse_results(CHECK_OUTPUT.replace("ss_cold", "nokit"), "screen_cell",
                                    CORNERS)
    with pytest.raises(WindowError):
        screen_window.parse_results("screen_cell ss_cold: dv_catch_ideal_mv=8x", "screen_cell",
                                    CORNERS)


def test_check_table_gives_model_less_transistors_for_both_windows():
    # driver net slopes 0.75 at ss_cold and 0.55 at ff_hot, ff_hot's bitline above 100 mV
    found = {"ss_cold": block_figures(0.31, 1.0), "ff_hot": block_figures(0.47, 0.8, vb0=0.13)}
    rows = screen_window.check_table(found, checked_corners(), CORNERS).splitlines()
    assert rows[2] == "| ss_cold | -40 | driver | 66.7 | 20.0 | +46.7 | 200.0 | 151.2 | +48.8 |"
    assert rows[3] == "| ss_cold | -40 | 0 V | 100.0 | 89.5 | +10.5 | 200.0 | 176.0 | +24.0 |"
    assert rows[4] == "| ff_hot | 105 | driver | -54.5 | -43.2 | -11.3 | 127.3 | 98.8 | +28.5 |"
    assert rows[5] == "| ff_hot | 105 | 0 V | 125.0 | 92.0 | +33.0 | 250.0 | 195.5 | +54.5 |"


def test_bitline_table_gives_the_model_level_at_the_transistor_edge():
    found = {"ss_cold": block_figures(0.31, 1.0), "ff_hot": block_figures(0.47, 0.8, vb0=0.13)}
    checks = checked_corners()
    rows = screen_window.bitline_table(found, checks, CORNERS).splitlines()
    assert rows[2] == "| ss_cold | -40 | catch | 20.0 | 45.0 | 75.3 | -30.3 |"
    assert rows[3] == "| ss_cold | -40 | overkill | 151.2 | 12.2 | 43.5 | -31.3 |"
    assert rows[4] == "| ff_hot | 105 | catch | -43.2 | 140.8 | 134.7 | +6.1 |"
    assert rows[5] == "| ff_hot | 105 | overkill | 98.8 | 105.3 | 96.9 | +8.4 |"
    del checks["ff_hot"]["wbl_overkill_mv"]
    with pytest.raises(WindowError, match="wbl_overkill_mv"):
        screen_window.bitline_table(found, checks, CORNERS)


COMPLETE_CHECK = {"dv_catch_ideal_mv": 90.0, "dv_overkill_ideal_mv": 190.0,
                  "dv_catch_mv": -40.0, "dv_overkill_mv": 100.0}


def test_a_check_run_gives_both_windows_and_a_negative_driver_catch():
    windows = screen_window.transistor_judge(COMPLETE_CHECK)
    assert windows["ideal"] == pytest.approx((0.09, 0.19), rel=1e-12)
    assert windows["driver"] == pytest.approx((-0.04, 0.1), rel=1e-12)


@pytest.mark.parametrize("figures", [
    "the command of bench screen_cell exited with 1",
    *[{key: value for key, value in COMPLETE_CHECK.items() if key != name}
      for name in COMPLETE_CHECK],
    dict(COMPLETE_CHECK, dv_catch_ideal_mv=math.nan),
    dict(COMPLETE_CHECK, dv_overkill_mv=math.inf),
    dict(COMPLETE_CHECK, dv_catch_ideal_mv=-5.0),
])
def test_a_failed_or_garbled_check_run_is_refused(figures):
    with pytest.raises(WindowError):
        screen_window.transistor_judge(figures)


def test_common_table_says_whether_the_screen_level_lies_inside(monkeypatch):
    monkeypatch.setattr(screen_window, "TEMPERATURES", [-40])
    monkeypatch.setattr(screen_window, "SUPPLIES", [1.0, 1.08])
    monkeypatch.setattr(screen_window, "PROCESSES", [("tt", "tt")])
    # driver windows 66.7 to 200 and 40 to 93.3 mV
    grid = {("tt", 1.0, -40.0): block_figures(0.4), ("tt", 1.08, -40.0): block_figures(0.4, vb0=0.13)}
    rows = screen_window.common_table(grid).splitlines()
    assert rows[2] == "| tt | 1.00 | 66.7 | 200.0 | 133.3 | no |"
    assert rows[3] == "| tt | 1.08 | -40.0 | 93.3 | 133.3 | yes |"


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
