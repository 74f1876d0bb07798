# ---------------------------------------------------------------------------
# test_march_post.py  -  known-answer checks of the March bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from meas import core_post, sequences
from meas.waves import WaveError, edges

VDD = 1.2
PERIOD = sequences.LOW_NS + sequences.HIGH_NS


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_edges_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert edges(time, values, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert edges(time, values, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_edges_none():
    time = np.linspace(0.0, 1.0, 11)
    assert len(edges(time, np.zeros(11), 0.5, rising=True)) == 0


# ---------------------------------------------------------------------------
# Synthetic controller runs
# ---------------------------------------------------------------------------

def square(time, changes):
    """A level of 0 or VDD from (time ns, bit) changes with 0.1 ns edges."""
    points_t, points_v = [0.0], [VDD * changes[0][1]]
    for when, bit in changes[1:]:
        points_t += [when, when + 0.1]
        points_v += [points_v[-1], VDD * bit]
    points_t.append(time[-1] * 1e9)
    points_v.append(points_v[-1])
    return np.interp(time * 1e9, points_t, points_v)


def run(operations=sequences.MARCH_OPERATIONS, fail_at=None, done=True):
    """Waves of a run whose controller issues `operations` operations."""
    cycles = sequences.MARCH_CYCLES
    time = np.arange(0.0, sequences.march().end_ns(), 0.05) * 1e-9
    clock = [(0.0, 0)]
    for cycle in range(cycles):
        clock += [(cycle * PERIOD + sequences.LOW_NS, 1), ((cycle + 1) * PERIOD, 0)]
    launch = PERIOD
    twe = [(0.0, 0)]
    ta0 = [(0.0, 0)]
    for operation in range(operations):
        when = launch + operation * PERIOD
        write = operation < 16 or (operation < 144 and operation % 2 == 1)
        twe.append((when, int(write)))
        ta0.append((when, (operation // 2) & 1))
    waves = {
        "time": time,
        "clk": square(time, clock),
        "start": square(time, [(0.0, 0), (sequences.MARCH_START_NS, 1)]),
        "twe": square(time, twe),
        "ta0": square(time, ta0),
        "fail": square(time, [(0.0, 0)] if fail_at is None else [(0.0, 0), (fail_at, 1)]),
        "done": square(time, [(0.0, 0)] if not done
                       else [(0.0, 0), (launch + operations * PERIOD, 1)]),
    }
    for pin in ("ta1", "ta2", "ta3", "td"):
        waves[pin] = np.zeros_like(time)
    return waves


def figures(capsys, waves):
    core_post.march(waves, sequences.march(), VDD)
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in printed.splitlines() if " = " in line and not line.startswith("#")}


def test_clean_run_passes(capsys):
    result = figures(capsys, run())
    assert result["pass"] == 1
    assert result["operations"] == 160
    assert result["writes"] == 80
    assert result["done_cycles"] == 160
    assert result["pin_setup_min_ns"] == pytest.approx(sequences.LOW_NS - 0.05, abs=0.06)


def test_fail_fails(capsys):
    assert figures(capsys, run(fail_at=1000.0))["pass"] == 0


def test_short_run_fails(capsys):
    result = figures(capsys, run(operations=144))
    assert result["done_cycles"] == 144
    assert result["pass"] == 0
    assert result["operations"] == 144


def test_no_done_fails(capsys):
    result = figures(capsys, run(done=False))
    assert result["pass"] == 0
    assert result["done_ns"] == 0


def test_no_start_is_an_error():
    waves = run()
    waves["start"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        core_post.march(waves, sequences.march(), VDD)


# ---------------------------------------------------------------------------
# Least clock to output
# ---------------------------------------------------------------------------

def test_pulse_of_a_read_of_zero():
    time = np.linspace(0.0, 10e-9, 1001)
    # Q at 0 rises to VDD from 0.3 ns to 0.4 ns and falls back from 1.2 to 1.3 ns
    q = np.interp(time, [0, 0.3e-9, 0.4e-9, 1.2e-9, 1.3e-9, 10e-9], [0, 0, VDD, VDD, 0, 0])
    hold, pulse = core_post.q_movement(time, q, 0.0, 9e-9, 0, VDD)
    assert hold == pytest.approx(0.312e-9, abs=0.02e-9)
    assert pulse == pytest.approx(0.98e-9, abs=0.02e-9)


def test_change_is_no_pulse():
    time = np.linspace(0.0, 10e-9, 1001)
    q = np.interp(time, [0, 1.0e-9, 1.1e-9, 10e-9], [0, 0, VDD, VDD])
    hold, pulse = core_post.q_movement(time, q, 0.0, 9e-9, 1, VDD)
    assert hold == pytest.approx(1.012e-9, abs=0.02e-9)
    assert pulse is None


def test_still_output():
    time = np.linspace(0.0, 10e-9, 101)
    assert core_post.q_movement(time, np.full(101, VDD), 0.0, 9e-9, 1, VDD) == (None, None)


def test_coarse_steps_interpolate_the_band_crossing():
    # points 0.1 ns apart, as the access bench's steps can be: Q at 0 leaves
    # its band (0.12 V) at 0.33 ns, between the points at 0.3 and 0.4 ns, and
    # comes back into it at 1.27 ns, between the points at 1.2 and 1.3 ns
    time = np.linspace(0.0, 10e-9, 101)
    q = np.interp(time, [0, 0.3e-9, 0.4e-9, 0.5e-9, 1.1e-9, 1.2e-9, 1.3e-9, 10e-9],
                  [0, 0, 0.4, VDD, VDD, 0.4, 0, 0])
    hold, pulse = core_post.q_movement(time, q, 0.0, 9e-9, 0, VDD)
    assert hold == pytest.approx(0.33e-9, abs=1e-13)
    assert pulse == pytest.approx(0.94e-9, abs=1e-13)


def test_coarse_steps_falling_output():
    # Q at VDD falls for a read of 0: it leaves its band (1.08 V) at 0.55 ns,
    # between the points at 0.5 and 0.6 ns
    time = np.linspace(0.0, 10e-9, 101)
    q = np.interp(time, [0, 0.5e-9, 0.6e-9, 0.7e-9, 10e-9], [VDD, VDD, VDD - 0.24, 0, 0])
    hold, pulse = core_post.q_movement(time, q, 0.0, 9e-9, 0, VDD)
    assert hold == pytest.approx(0.55e-9, abs=1e-13)
    assert pulse is None
