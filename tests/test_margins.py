# ---------------------------------------------------------------------------
# test_margins.py  -  known-answer checks of the bit-cell margin code
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.margins import (MarginError, NoFlipError, butterfly_lobes, butterfly_snm, check_forcing, load_sweep,
                          retention_voltage, signed_snm, write_trip)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
Q = "v(xcell.q)"
QB = "v(xcell.qb)"
TOLERANCE = 3e-3


# ---------------------------------------------------------------------------
# Synthetic curves
# ---------------------------------------------------------------------------

def step_inverter(threshold, vdd=1.0, points=1001, low=0.0, high=None):
    forced = np.linspace(0.0, vdd, points)
    return forced, np.where(forced < threshold, vdd if high is None else high, low)


def step_butterfly(threshold_q, threshold_qb, vdd=1.0):
    # QB(Q) switches at threshold_q, Q(QB) at threshold_qb
    q_forced, qb_read = step_inverter(threshold_q, vdd)
    qb_forced, q_read = step_inverter(threshold_qb, vdd)
    return q_forced, qb_read, qb_forced, q_read


def stuck_butterfly(level, stuck=0.06, points=1001):
    # Q(QB) stops at a low level of stuck volts, so the low-Q lobe is
    # 0.5 level - stuck and closes at level = 2 stuck
    q_forced, qb_read = step_inverter(0.5 * level, level, points)
    qb_forced, q_read = step_inverter(0.5 * level, level, points, low=stuck)
    return q_forced, qb_read, qb_forced, q_read


def write_sweep(vdd=1.08, trip=0.30, low_start=0.06, points=1001, top=None, bottom=0.0):
    bitline = np.linspace(vdd if top is None else top, bottom, points)
    written = bitline >= trip
    low_side = np.where(written, vdd, 0.0)
    high_side = np.where(written, low_start, vdd)
    return bitline, low_side, high_side


def save(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Butterfly
# ---------------------------------------------------------------------------

def test_square_of_ideal_inverters():
    assert butterfly_snm(*step_butterfly(0.5, 0.5)) == pytest.approx(0.5, abs=TOLERANCE)
    assert butterfly_snm(*step_butterfly(0.6, 0.6, vdd=1.2)) == pytest.approx(0.6, abs=TOLERANCE)


def test_smaller_lobe_first():
    first, second = butterfly_lobes(*step_butterfly(0.3, 0.5))
    assert first == pytest.approx(0.3, abs=TOLERANCE)
    assert second == pytest.approx(0.5, abs=TOLERANCE)
    assert butterfly_snm(*step_butterfly(0.3, 0.5)) == pytest.approx(0.3, abs=TOLERANCE)


def test_smaller_lobe_second():
    first, second = butterfly_lobes(*step_butterfly(0.7, 0.5))
    assert first == pytest.approx(0.5, abs=TOLERANCE)
    assert second == pytest.approx(0.3, abs=TOLERANCE)
    assert butterfly_snm(*step_butterfly(0.7, 0.5)) == pytest.approx(0.3, abs=TOLERANCE)


def test_reversed_sweep_gives_same_margin():
    q_forced, qb_read, qb_forced, q_read = step_butterfly(0.3, 0.5)
    snm = butterfly_snm(q_forced[::-1], qb_read[::-1], qb_forced, q_read)
    assert snm == pytest.approx(0.3, abs=TOLERANCE)


def test_coincident_curves_rejected():
    forced = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MarginError):
        butterfly_snm(forced, 1.0 - forced, forced, 1.0 - forced)


def test_single_lobe_rejected():
    # A cell whose second inverter never switches has one crossing
    q_forced, qb_read = step_inverter(0.5)
    qb_forced = np.linspace(0.0, 1.0, 1001)
    q_read = np.full_like(qb_forced, 1.0)
    with pytest.raises(MarginError):
        butterfly_snm(q_forced, qb_read, qb_forced, q_read)


def test_non_inverting_curve_rejected():
    forced = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MarginError):
        butterfly_snm(forced, forced, forced, 1.0 - forced)


def test_non_monotonic_axis_rejected():
    q_forced, qb_read, qb_forced, q_read = step_butterfly(0.5, 0.5)
    q_forced = q_forced.copy()
    q_forced[400] = q_forced[398]
    with pytest.raises(MarginError):
        butterfly_snm(q_forced, qb_read, qb_forced, q_read)


def test_non_numeric_curve_rejected():
    q_forced, qb_read, qb_forced, q_read = step_butterfly(0.5, 0.5)
    qb_read = qb_read.copy()
    qb_read[10] = np.nan
    with pytest.raises(MarginError):
        butterfly_snm(q_forced, qb_read, qb_forced, q_read)


def test_missing_points_rejected():
    q_forced, qb_read, qb_forced, q_read = step_butterfly(0.5, 0.5)
    with pytest.raises(MarginError):
        butterfly_snm(q_forced, qb_read[:-5], qb_forced, q_read)


# ---------------------------------------------------------------------------
# Signed margin
# ---------------------------------------------------------------------------

def test_signed_equals_butterfly_on_open_lobes():
    for thresholds in [(0.3, 0.5), (0.7, 0.5)]:
        butterfly = step_butterfly(*thresholds)
        assert signed_snm(*butterfly) == pytest.approx(0.3, abs=TOLERANCE)
        assert signed_snm(*butterfly) == pytest.approx(butterfly_snm(*butterfly), abs=1e-9)
    assert signed_snm(*step_butterfly(0.6, 0.6, vdd=1.2)) == pytest.approx(0.6, abs=TOLERANCE)


def test_signed_closed_low_q_lobe():
    # Q(QB) stuck at 0.45 passes QB(Q)'s step at 0.40 by 0.05
    q_forced, qb_read = step_inverter(0.4)
    qb_forced, q_read = step_inverter(0.5, low=0.45)
    assert signed_snm(q_forced, qb_read, qb_forced, q_read) == pytest.approx(-0.05, abs=TOLERANCE)
    with pytest.raises(MarginError):
        butterfly_snm(q_forced, qb_read, qb_forced, q_read)


def test_signed_closed_high_q_lobe():
    q_forced, qb_read = step_inverter(0.5, low=0.45)
    qb_forced, q_read = step_inverter(0.4)
    assert signed_snm(q_forced, qb_read, qb_forced, q_read) == pytest.approx(-0.05, abs=TOLERANCE)


def test_signed_ignores_tails():
    # Outputs 10 mV inside the rails leave tails that the lobe count takes for lobes
    q_forced, qb_read = step_inverter(0.3, low=0.01, high=0.99)
    qb_forced, q_read = step_inverter(0.5, low=0.01, high=0.99)
    assert signed_snm(q_forced, qb_read, qb_forced, q_read) == pytest.approx(0.29, abs=TOLERANCE)
    with pytest.raises(MarginError):
        butterfly_snm(q_forced, qb_read, qb_forced, q_read)


def test_signed_through_zero():
    for level in [0.25, 0.13, 0.11, 0.10]:
        assert signed_snm(*stuck_butterfly(level)) == pytest.approx(0.5 * level - 0.06, abs=1e-3)


def test_signed_garbled_curves_rejected():
    forced = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MarginError):
        signed_snm(forced, forced, forced, 1.0 - forced)
    q_forced, qb_read, qb_forced, q_read = step_butterfly(0.5, 0.5)
    qb_read = qb_read.copy()
    qb_read[10] = np.nan
    with pytest.raises(MarginError):
        signed_snm(q_forced, qb_read, qb_forced, q_read)
    with pytest.raises(MarginError):
        signed_snm(q_forced, qb_read[:-5], qb_forced, q_read)


# ---------------------------------------------------------------------------
# Retention voltage
# ---------------------------------------------------------------------------

RETENTION_LEVELS = np.arange(250, 30, -10) / 1e3


def test_retention_of_linear_margin():
    margins = 0.5 * (RETENTION_LEVELS - 0.137)
    assert retention_voltage(RETENTION_LEVELS, margins) == pytest.approx(0.137, abs=1e-9)


def test_retention_interpolates_unequal_margins():
    # 30 mV above, 10 mV below: three quarters of the way down
    assert retention_voltage([0.2, 0.1], [0.03, -0.01]) == pytest.approx(0.125, abs=1e-9)
    assert retention_voltage([0.1, 0.2], [-0.01, 0.03]) == pytest.approx(0.125, abs=1e-9)
    assert retention_voltage([0.2, 0.1], [0.01, -0.03]) == pytest.approx(0.175, abs=1e-9)


def test_retention_takes_first_closing_from_the_top():
    levels = [0.25, 0.24, 0.23, 0.22, 0.21]
    margins = [0.05, 0.02, -0.01, 0.01, -0.02]
    expected = 0.24 - 0.01 * 2 / 3
    assert retention_voltage(levels, margins) == pytest.approx(expected, abs=1e-9)
    assert retention_voltage(levels[::-1], margins[::-1]) == pytest.approx(expected, abs=1e-9)


def test_retention_zero_margin_is_closed():
    assert retention_voltage([0.2, 0.1], [0.02, 0.0]) == pytest.approx(0.1, abs=1e-9)


def test_retention_out_of_range_rejected():
    with pytest.raises(MarginError):
        retention_voltage(RETENTION_LEVELS, 0.5 * (RETENTION_LEVELS - 0.30))
    with pytest.raises(MarginError):
        retention_voltage(RETENTION_LEVELS, 0.5 * (RETENTION_LEVELS - 0.02))
    with pytest.raises(MarginError):
        retention_voltage(RETENTION_LEVELS, -0.5 * (RETENTION_LEVELS - 0.137))


def test_retention_garbled_input_rejected():
    with pytest.raises(MarginError):
        retention_voltage([0.2, 0.1], [0.03, np.nan])
    with pytest.raises(MarginError):
        retention_voltage([0.2, 0.2, 0.1], [0.03, 0.02, -0.01])
    with pytest.raises(MarginError):
        retention_voltage([0.2, 0.1], [0.03])
    with pytest.raises(MarginError):
        retention_voltage([], [])


def test_forcing_follows_level():
    check_forcing(np.linspace(0.0, 0.25, 51), 0.25, "sweep")
    with pytest.raises(MarginError):
        check_forcing(np.linspace(0.0, 1.08, 51), 0.25, "sweep")
    with pytest.raises(MarginError):
        check_forcing(np.linspace(0.05, 0.25, 51), 0.25, "sweep")


# ---------------------------------------------------------------------------
# Write trip
# ---------------------------------------------------------------------------

def test_write_trip_level():
    # 1.08 V in 1000 steps puts 0.30 V between points 722 and 723
    bitline, low_side, high_side = write_sweep(trip=0.30)
    index = np.nonzero(bitline < 0.30)[0][0]
    before = bitline[index - 1]
    after = bitline[index]
    share = (1.08 - 0.06) / (1.08 - 0.06 + 1.08)
    expected = before + share * (after - before)
    assert write_trip(bitline, low_side, high_side) == pytest.approx(expected, abs=1e-9)
    assert write_trip(bitline, low_side, high_side) == pytest.approx(0.30, abs=2e-3)


def test_write_trip_keeps_sign():
    bitline, low_side, high_side = write_sweep(trip=0.45)
    assert write_trip(bitline, low_side, high_side) == pytest.approx(0.45, abs=2e-3)
    with pytest.raises(MarginError):
        write_trip(bitline, high_side, low_side)


def test_write_from_saddle_rejected():
    # A mismatched cell's saddle has its two nodes apart, neither on a rail
    for first, second in ((0.54, 0.54), (0.62, 0.47), (0.47, 0.62), (0.90, 0.20)):
        bitline, low_side, high_side = write_sweep()
        low_side = np.where(bitline >= 0.30, first, 0.0)
        high_side = np.where(bitline >= 0.30, second, 1.08)
        with pytest.raises(MarginError):
            write_trip(bitline, low_side, high_side)


def test_write_never_flips_rejected():
    # held to the end, the low node on ground or lifted by a narrow pull-down
    bitline = np.linspace(1.08, 0.0, 1001)
    for low_node in (0.06, 0.173):
        with pytest.raises(NoFlipError):
            write_trip(bitline, np.full_like(bitline, 1.08), np.full_like(bitline, low_node))


def test_write_trip_with_lifted_low_node():
    # A narrow pull-down leaves the low node well off ground at the start
    for low_start in (0.115, 0.173, 0.35, 0.53):
        bitline, low_side, high_side = write_sweep(trip=0.30, low_start=low_start)
        assert write_trip(bitline, low_side, high_side) == pytest.approx(0.30, abs=2e-3)


def test_write_with_low_node_past_midpoint_rejected():
    for low_start in (0.55, 0.80):
        bitline, low_side, high_side = write_sweep(trip=0.30, low_start=low_start)
        with pytest.raises(MarginError):
            write_trip(bitline, low_side, high_side)


def test_write_from_wrong_side_with_lifted_node_rejected():
    # The cell already holds the value to be written, its low node lifted
    bitline = np.linspace(1.08, 0.0, 1001)
    low_side = np.full_like(bitline, 0.173)
    high_side = np.full_like(bitline, 1.08)
    with pytest.raises(MarginError):
        write_trip(bitline, low_side, high_side)


def test_write_trip_below_ground():
    bitline, low_side, high_side = write_sweep(trip=-0.02, top=0.648, bottom=-0.108, points=351)
    assert write_trip(bitline, low_side, high_side, 1.08) == pytest.approx(-0.02, abs=2.5e-3)

    # a sweep that starts past its trip
    bitline, low_side, high_side = write_sweep(trip=0.70, top=0.648, bottom=-0.108, points=351)
    with pytest.raises(MarginError):
        write_trip(bitline, low_side, high_side, 1.08)


def test_write_rising_bitline_rejected():
    bitline, low_side, high_side = write_sweep()
    with pytest.raises(MarginError):
        write_trip(bitline[::-1], low_side, high_side)


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def test_load_round_trip(tmp_path):
    bitline, low_side, high_side = write_sweep(trip=0.30)
    path = tmp_path / "sweep.dat"
    save(path, ["v-sweep", "v(wbl)", Q, QB], bitline / 1.08, bitline, low_side, high_side)
    sweep = load_sweep(path, ["v(wbl)", Q, QB])
    assert write_trip(sweep["v(wbl)"], sweep[Q], sweep[QB]) == pytest.approx(0.30, abs=2e-3)


def test_missing_file_rejected(tmp_path):
    with pytest.raises(MarginError):
        load_sweep(tmp_path / "absent.dat", [Q])


def test_missing_column_rejected(tmp_path):
    path = tmp_path / "sweep.dat"
    save(path, ["v-sweep", Q], np.linspace(0, 1, 11), np.linspace(0, 1, 11))
    with pytest.raises(MarginError):
        load_sweep(path, [Q, QB])


def test_garbled_number_rejected():
    with pytest.raises(MarginError):
        load_sweep(CASES / "margin_garbled.dat", ["v(wbl)", Q, QB])


def test_truncated_line_rejected(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep v(wbl)\n 1.0 1.08\n 0.999 1.0789\n 0.998\n")
    with pytest.raises(MarginError):
        load_sweep(path, ["v(wbl)"])


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.cell_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# Wordline drop in mV: write 0 and write 1 trips in V
DROP_TRIPS = {50: (0.30, 0.28), 100: (0.25, 0.22), 150: (0.10, 0.12), 200: (0.05, -0.02)}


def save_write(folder, suffix, vdd, trip0, trip1, **sweep):
    bitline, low_side, high_side = write_sweep(vdd, trip=trip0, **sweep)
    save(folder / f"cell_write0{suffix}.dat", ["v-sweep", "v(wbl)", Q, QB],
         bitline / vdd, bitline, low_side, high_side)
    bitline, low_side, high_side = write_sweep(vdd, trip=trip1, **sweep)
    save(folder / f"cell_write1{suffix}.dat", ["v-sweep", "v(wblb)", Q, QB],
         bitline / vdd, bitline, high_side, low_side)


def save_retention(folder, stuck=0.06):
    for level in range(250, 30, -10):
        q_forced, qb_read, qb_forced, q_read = stuck_butterfly(level / 1e3, stuck)
        save(folder / f"cell_vdda{level}_q.dat", ["v-sweep", Q, QB], q_forced, q_forced, qb_read)
        save(folder / f"cell_vdda{level}_qb.dat", ["v-sweep", QB, Q], qb_forced, qb_forced, q_read)


def fill_run_folder(folder, vdd=1.08):
    q_forced, qb_read, qb_forced, q_read = step_butterfly(0.4 * vdd, 0.5 * vdd, vdd)
    for condition in ("hold", "read"):
        save(folder / f"cell_{condition}_q.dat", ["v-sweep", Q, QB], q_forced / vdd, q_forced, qb_read)
        save(folder / f"cell_{condition}_qb.dat", ["v-sweep", QB, Q], qb_forced / vdd, qb_forced, q_read)
    save_write(folder, "", vdd, 0.35, 0.25)
    for drop, (trip0, trip1) in DROP_TRIPS.items():
        save_write(folder, f"_dv{drop}", vdd, trip0, trip1, top=0.6 * vdd, bottom=-0.1 * vdd, points=351)
    save_retention(folder)


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_post_prints_figures(tmp_path):
    fill_run_folder(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["hold_snm_mv"]) == pytest.approx(432, abs=3)
    assert float(figures["write0_trip_mv"]) == pytest.approx(350, abs=2)
    assert float(figures["write1_trip_mv"]) == pytest.approx(250, abs=2)
    assert float(figures["write_margin_mv"]) == pytest.approx(250, abs=2)
    assert float(figures["write0_q_start_v"]) == pytest.approx(1.08)
    assert float(figures["write1_q_start_v"]) == pytest.approx(0.06)
    for drop, trips in DROP_TRIPS.items():
        assert float(figures[f"write_margin_dv{drop}_mv"]) == pytest.approx(1e3 * min(trips), abs=2.5)
    assert float(figures["retention_mv"]) == pytest.approx(120, abs=1)
    assert float(figures["hold_snm_vdda250_mv"]) == pytest.approx(65, abs=1)


def test_post_retention_follows_the_cell(tmp_path):
    fill_run_folder(tmp_path)
    save_retention(tmp_path, stuck=0.045)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["retention_mv"]) == pytest.approx(90, abs=1)
    assert float(figures["hold_snm_vdda250_mv"]) == pytest.approx(80, abs=1)


def save_tailed_butterfly(folder, kind):
    """Curves 10 mV inside the rails, with tails that a lobe count takes for lobes."""
    q_forced, qb_read = step_inverter(0.3, 1.08, low=0.01, high=1.07)
    qb_forced, q_read = step_inverter(0.5, 1.08, low=0.01, high=1.07)
    save(folder / f"cell_{kind}_q.dat", ["v-sweep", Q, QB], q_forced / 1.08, q_forced, qb_read)
    save(folder / f"cell_{kind}_qb.dat", ["v-sweep", QB, Q], qb_forced / 1.08, qb_forced, q_read)


def test_post_read_margin_past_tails(tmp_path):
    fill_run_folder(tmp_path)
    save_tailed_butterfly(tmp_path, "read")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["read_snm_mv"]) == pytest.approx(290, abs=3)
    assert float(figures["hold_snm_mv"]) == pytest.approx(432, abs=3)


def test_post_fails_on_tails_in_the_hold_butterfly(tmp_path):
    fill_run_folder(tmp_path)
    save_tailed_butterfly(tmp_path, "hold")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_post_fails_on_missing_sweep(tmp_path):
    fill_run_folder(tmp_path)
    (tmp_path / "cell_write1.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "write_margin_mv" not in result.stdout


def test_post_leaves_out_a_drop_write_that_never_flips(tmp_path):
    fill_run_folder(tmp_path)
    bitline = np.linspace(0.648, -0.108, 351)
    save(tmp_path / "cell_write1_dv200.dat", ["v-sweep", "v(wblb)", Q, QB],
         bitline / 1.08, bitline, np.full_like(bitline, 0.06), np.full_like(bitline, 1.08))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert "write_margin_dv200_mv" not in figures
    assert "write_margin_dv150_mv" in figures and "write_margin_mv" in figures
    assert "# write_margin_dv200_mv: not written" in result.stdout


def test_post_fails_when_the_supply_write_never_flips(tmp_path):
    fill_run_folder(tmp_path)
    bitline = np.linspace(1.08, 0.0, 1081)
    save(tmp_path / "cell_write1.dat", ["v-sweep", "v(wblb)", Q, QB],
         bitline / 1.08, bitline, np.full_like(bitline, 0.06), np.full_like(bitline, 1.08))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "write_margin_mv" not in result.stdout


def test_post_fails_on_missing_retention_level(tmp_path):
    fill_run_folder(tmp_path)
    (tmp_path / "cell_vdda40_qb.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "retention_mv" not in result.stdout


def test_post_fails_when_cell_holds_at_every_level(tmp_path):
    fill_run_folder(tmp_path)
    save_retention(tmp_path, stuck=0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "retention_mv" not in result.stdout


def test_post_fails_when_forcing_ignores_vdda(tmp_path):
    fill_run_folder(tmp_path)
    q_forced, qb_read, qb_forced, q_read = stuck_butterfly(1.08)
    save(tmp_path / "cell_vdda120_q.dat", ["v-sweep", Q, QB], q_forced, q_forced, qb_read)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "retention_mv" not in result.stdout
