# ---------------------------------------------------------------------------
# test_screen.py  -  known-answer checks of the underdrive screen code
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import screen
from meas.margins import MarginError
from meas.screen import ScreenError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08


# ---------------------------------------------------------------------------
# Synthetic sweeps
# ---------------------------------------------------------------------------

def falling_sweep(trip, vdd=VDD, floor=screen.FLOOR_V, written_low="q"):
    """Write sweep from vdd to floor whose cell flips at trip (None: never)."""
    bitline = np.linspace(vdd, floor, 2561)
    flipped = np.zeros_like(bitline, dtype=bool) if trip is None else bitline < trip
    low_side = np.where(flipped, 0.0, vdd)
    high_side = np.where(flipped, vdd, 0.05)
    return bitline, low_side, high_side


def save(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def save_write(path, bitline_name, trip, written_low="q"):
    bitline, low_side, high_side = falling_sweep(trip)
    q, qb = (low_side, high_side) if written_low == "q" else (high_side, low_side)
    save(path, ["v-sweep", f"v({bitline_name})", screen.Q, screen.QB],
         bitline, bitline, q, qb)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def counted(function):
    calls = []

    def wrapped(point):
        calls.append(point)
        return function(point)
    return wrapped, calls


def test_bisect_rising_root():
    function, calls = counted(lambda x: 3.0 * x - 1.0)
    point, value = screen.bisect(function, 0.0, 1.0, 0.0, 20)
    assert point == pytest.approx(1.0 / 3.0, abs=1e-6)
    assert value == pytest.approx(0.0, abs=3e-6)
    assert len(calls) == 22


def test_bisect_falling_root():
    function, calls = counted(lambda x: 2.0 - x ** 3)
    point, value = screen.bisect(function, 0.0, 2.0, 0.0, 20)
    assert point == pytest.approx(2.0 ** (1.0 / 3.0), abs=1e-5)
    assert len(calls) == 22


def test_bisect_target_inside_values():
    point, value = screen.bisect(lambda x: 400.0 - 100.0 * x, 0.0, 4.0, 150.0, 16)
    assert point == pytest.approx(2.5, abs=1e-4)
    assert value == pytest.approx(150.0, abs=1e-2)


@pytest.mark.parametrize("target", [-2.0, 2.5])
def test_bisect_target_outside_fails(target):
    with pytest.raises(ScreenError):
        screen.bisect(lambda x: 3.0 * x - 1.0, 0.0, 1.0, target, 10)


def test_boundary_width_on_known_margin(monkeypatch, tmp_path):
    # margin falls by 100 mV a micron from 400 mV, so 200 mV lies at 2 um
    monkeypatch.setattr(screen, "margin_mv", lambda folder, header, netlist, vdd, width:
                        400.0 - 100.0 * width)
    width, margin = screen.boundary_width(tmp_path, "h", "n", VDD, 200.0)
    assert width == pytest.approx(2.0, rel=2e-3)
    assert margin == pytest.approx(200.0, abs=screen.TOLERANCE_MV)


def test_boundary_width_out_of_reach(monkeypatch, tmp_path):
    monkeypatch.setattr(screen, "margin_mv", lambda folder, header, netlist, vdd, width:
                        400.0 - 10.0 * width)
    with pytest.raises(ScreenError):
        screen.boundary_width(tmp_path, "h", "n", VDD, 200.0)


# ---------------------------------------------------------------------------
# Test device and decks
# ---------------------------------------------------------------------------

def test_weak_device_line():
    line = screen.weak_device("weak", "xcell.q", "xcell.qb", "vdd", 0.6887)
    assert line == "Xweak xcell.q xcell.qb vdd vdd sg13_lv_pmos w=0.6887u l=0.40u"


@pytest.mark.parametrize("width", [0.1, 0.0, -1.0, math.nan])
def test_weak_device_too_narrow(width):
    with pytest.raises(ScreenError):
        screen.weak_device("weak", "q", "qb", "vdd", width)


def test_decks_place_the_device():
    margin = screen.margin_deck("h.spice", "n.spice", VDD, 0.5)
    assert "Xweak xcell.q xcell.qb vdd vdd sg13_lv_pmos w=0.5u l=0.40u" in margin
    assert "dc vwbl 1.080000 -0.200000 -0.000500" in margin
    assert "dc vwblb 1.080000 -0.200000 -0.000500" in margin
    assert ".include h.spice" in margin and ".include n.spice" in margin

    write = screen.write_deck("h.spice", "n.spice", VDD, 0.935, None)
    assert "vwwl  wwl  0 0.935000" in write and "sg13_lv_pmos" not in write

    wordline = screen.wordline_deck("h.spice", "n.spice", VDD, 0.5)
    assert "vwbl  wbl  0 0\n" in wordline
    assert "dc vwwl 0 1.080000 0.000500" in wordline


# ---------------------------------------------------------------------------
# Sweep results
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.12, -0.05])
def test_trip_sign(trip):
    assert screen.trip_or_none(*falling_sweep(trip)) == pytest.approx(trip, abs=1e-3)


def test_cell_that_holds_has_no_trip():
    assert screen.trip_or_none(*falling_sweep(None)) is None


def test_cell_in_wrong_state_fails():
    bitline, low_side, high_side = falling_sweep(0.1)
    with pytest.raises(MarginError):
        screen.trip_or_none(bitline, high_side, low_side)


def test_wordline_flip_level(tmp_path):
    wordline = np.linspace(0.0, VDD, 2161)
    flipped = wordline > 0.98
    path = tmp_path / "wordline.dat"
    save(path, ["v-sweep", "v(wwl)", screen.Q, screen.QB], wordline, wordline,
         np.where(flipped, 0.0, VDD), np.where(flipped, VDD, 0.05))
    assert screen.read_wordline(path, VDD) == pytest.approx(0.98, abs=1e-3)


def test_wordline_without_flip_fails(tmp_path):
    wordline = np.linspace(0.0, VDD, 2161)
    path = tmp_path / "wordline.dat"
    save(path, ["v-sweep", "v(wwl)", screen.Q, screen.QB], wordline, wordline,
         np.full_like(wordline, VDD), np.full_like(wordline, 0.05))
    with pytest.raises(MarginError):
        screen.read_wordline(path, VDD)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MarginError):
        screen.read_write(tmp_path / "absent.dat", "wbl", "q")


def test_garbled_sweep_fails():
    with pytest.raises(MarginError):
        screen.read_write(CASES / "margin_garbled.dat", "wbl", "q")


# ---------------------------------------------------------------------------
# Measurements on planted sweeps
# ---------------------------------------------------------------------------

def planted(monkeypatch, trips):
    """Make every run write sweeps with the given trips instead of simulating."""
    def run(deck, folder):
        if "write0.dat" in deck:
            save_write(Path(folder) / "write0.dat", "wbl", trips[0], "q")
        if "write1.dat" in deck:
            save_write(Path(folder) / "write1.dat", "wblb", trips[1], "qb")
        return ""
    monkeypatch.setattr(screen.spice, "run", run)


@pytest.mark.parametrize("trips", [(0.25, 0.31), (0.31, 0.25)])
def test_margin_is_the_lower_trip(monkeypatch, tmp_path, trips):
    planted(monkeypatch, trips)
    assert screen.margin_mv(tmp_path, "h", "n", VDD, 0.5) == pytest.approx(250.0, abs=1.0)


def test_margin_past_the_floor(monkeypatch, tmp_path):
    planted(monkeypatch, (None, 0.3))
    assert screen.margin_mv(tmp_path, "h", "n", VDD, 0.5) == -math.inf


@pytest.mark.parametrize("trip, written", [(0.046, True), (-0.062, False)])
def test_write_check_verdict(monkeypatch, tmp_path, trip, written):
    planted(monkeypatch, (trip, None))
    verdict, trip_mv = screen.write_check(tmp_path, "h", "n", VDD, 145, 0.7)
    assert verdict is written
    assert trip_mv == pytest.approx(1e3 * trip, abs=1.0)


def test_write_check_without_flip(monkeypatch, tmp_path):
    planted(monkeypatch, (None, None))
    assert screen.write_check(tmp_path, "h", "n", VDD, 145, 0.7) == (False, None)


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def test_bench_without_environment_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "meas.screen_cell"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "=" not in done.stdout
