# ---------------------------------------------------------------------------
# test_waves.py  -  known-answer checks of the readback and timing code
# ---------------------------------------------------------------------------

import filecmp
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import sequences
from meas.waves import (WaveError, average, compare_reads, crossing, load_wrdata, lowest,
                        run_cost, settle_time, undefined_outputs)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


# ---------------------------------------------------------------------------
# Synthetic outputs
# ---------------------------------------------------------------------------

def ideal_outputs(sequence, lag_reads=0, flip=None, level=None):
    """Q waves that show each read word from its CLK rise to the next read.

    lag_reads shows each word one or more reads late, flip = (read, bit)
    inverts one bit, level = (read, bit, volts) parks one bit at a level.
    """
    rises = sequence.rises()
    end = sequence.end_ns()
    reads = [(index, cycle) for index, cycle in enumerate(sequence.cycles)
             if cycle.op == "read"]
    memory = {word: sequence.initial.get(word, 0) for word in range(sequences.WORDS)}
    shown = []
    for index, cycle in enumerate(sequence.cycles):
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        else:
            shown.append((rises[index] + 1.0, memory[cycle.address]))

    time = np.linspace(0.0, end, int(end * 20) + 1)
    waves = {"time": time * 1e-9}
    for bit in range(sequences.BITS):
        values = np.zeros_like(time)
        for number, (start, word) in enumerate(shown):
            source = number - lag_reads
            word = shown[source][1] if source >= 0 else 0
            volts = VDD * ((word >> bit) & 1)
            if flip == (number, bit):
                volts = VDD - volts
            if level is not None and level[:2] == (number, bit):
                volts = level[2]
            values[time >= start] = volts
        waves[f"q{bit}"] = values
    assert len(shown) == len(reads)
    return waves


# ---------------------------------------------------------------------------
# Readback comparison
# ---------------------------------------------------------------------------

def test_readback_all_right():
    sequence = sequences.readback()
    right, misses = compare_reads(ideal_outputs(sequence), sequence.expected_reads(), VDD)
    assert right == 512
    assert misses == []


def test_readback_one_flipped_bit():
    sequence = sequences.readback()
    waves = ideal_outputs(sequence, flip=(5, 3))
    right, misses = compare_reads(waves, sequence.expected_reads(), VDD)
    assert right == 511
    assert len(misses) == 1
    cycle, bit, expected, read = misses[0]
    assert bit == 3 and read == 1 - expected


def test_readback_late_by_one_read_is_caught():
    # a swapped edge: the word of the previous read shown at the sample
    sequence = sequences.readback()
    waves = ideal_outputs(sequence, lag_reads=1)
    right, _ = compare_reads(waves, sequence.expected_reads(), VDD)
    assert right < 512 - 200


def test_readback_mid_rail_bit_is_wrong():
    sequence = sequences.readback()
    waves = ideal_outputs(sequence, level=(7, 0, 0.5 * VDD))
    right, misses = compare_reads(waves, sequence.expected_reads(), VDD)
    assert right == 511
    assert misses[0][3] is None


def test_walking_ones_catch_aliased_address():
    # words 2 and 0 aliased: the read of word 0 returns what word 2 holds
    sequence = sequences.walking()
    waves = ideal_outputs(sequence)
    reads = sequence.expected_reads()
    first_read, _, sample = reads[0]
    aliased = [(first_read, 1 << 2, sample)] + reads[1:]
    right, _ = compare_reads(waves, aliased, VDD)
    assert right == 256 - 2


def test_checkerboard_sequence_words():
    sequence = sequences.readback()
    words = [word for _, word, _ in sequence.expected_reads()]
    assert words[:2] == [0xAAAA, 0x5555]
    assert words[16:18] == [0x5555, 0xAAAA]
    assert len(words) == 32


def test_compare_needs_reads():
    with pytest.raises(WaveError):
        compare_reads({"time": np.array([0.0, 1.0])}, [], VDD)


def test_undefined_outputs():
    sequence = sequences.readback()
    waves = ideal_outputs(sequence, level=(0, 9, 0.6))
    sample = sequence.rises()[1] + 2.0
    assert undefined_outputs(waves, sample, VDD) == [9]


# ---------------------------------------------------------------------------
# Timing measures
# ---------------------------------------------------------------------------

def ramp(start, stop, rising, points=2001):
    time = np.linspace(0.0, 4e-9, points)
    fraction = np.clip((time - start) / (stop - start), 0.0, 1.0)
    values = VDD * (fraction if rising else 1.0 - fraction)
    return time, values


def test_settle_rising_and_falling():
    time, values = ramp(1e-9, 2e-9, True)
    assert settle_time(time, values, 0.0, 4e-9, VDD, VDD) == pytest.approx(1.9e-9, abs=2e-12)
    time, values = ramp(1e-9, 2e-9, False)
    assert settle_time(time, values, 0.0, 4e-9, 0.0, VDD) == pytest.approx(1.9e-9, abs=2e-12)


def test_settle_after_a_glitch():
    # a read of 0 first shows 1 while the bitline is still high
    time = np.linspace(0.0, 4e-9, 4001)
    values = np.where((time > 0.5e-9) & (time < 1.5e-9), VDD, 0.0)
    assert settle_time(time, values, 0.0, 4e-9, 0.0, VDD) == pytest.approx(1.5e-9, abs=2e-12)


def test_settle_wrong_final_level_fails():
    time, values = ramp(1e-9, 2e-9, True)
    with pytest.raises(WaveError):
        settle_time(time, values, 0.0, 4e-9, 0.0, VDD)


def test_crossing_edges():
    time, values = ramp(1e-9, 3e-9, True)
    assert crossing(time, values, VDD / 2, True, 0.0) == pytest.approx(2e-9, abs=2e-12)
    with pytest.raises(WaveError):
        crossing(time, values, VDD / 2, False, 0.0)


def test_average_of_a_half_duty_square():
    time = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0])
    values = np.array([2.0, 2.0, 0.0, 0.0])
    assert average(time, values, 0.0, 2.0) == pytest.approx(1.0, rel=1e-6)
    assert average(time, values, 0.0, 1.0) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(WaveError):
        average(time, values, 0.0, 3.0)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_load_wrdata_round_trip(tmp_path):
    path = tmp_path / "waves.txt"
    time = np.array([0.0, 1e-9, 2e-9])
    rows = np.column_stack([time, [0.0, 0.6, 1.2], time, [1.2, 0.6, 0.0]])
    np.savetxt(path, rows)
    waves = load_wrdata(path, ["a", "b"])
    assert list(waves["a"]) == [0.0, 0.6, 1.2]
    assert list(waves["b"]) == [1.2, 0.6, 0.0]


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveError):
        load_wrdata(tmp_path / "absent.txt", ["a", "b"])


def test_load_wrdata_garbled_line():
    with pytest.raises(WaveError):
        load_wrdata(CASES / "waves_garbled.txt", ["a", "b"])


def test_load_wrdata_wrong_vector_count():
    with pytest.raises(WaveError):
        load_wrdata(CASES / "waves_garbled.txt", ["a"])


def test_load_wrdata_time_must_rise(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.array([[1e-9, 0.0], [0.0, 1.0]]))
    with pytest.raises(WaveError):
        load_wrdata(path, ["a"])


def test_run_cost():
    seconds, points = run_cost((CASES / "waves_rusage.log").read_text())
    assert seconds == pytest.approx(1.67372)
    assert points == 520
    with pytest.raises(WaveError):
        run_cost("Transient timepoints = 520\n")


# ---------------------------------------------------------------------------
# Generated schematics, netlists and decks are current
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("script, folder, names", [
    ("benches/generate.py", "benches", [f"{name}.sp" for name in sequences.SEQUENCES]),
    ("spice/generate.py", "spice", ["column.spice", "array.spice"]),
    ("cells/periphery.py", "cells", [f"{name}.sch" for name in
                                     ("test_mux", "input_latch", "wl_driver", "row_decoder", "clock_gen")]),
])
def test_committed_decks_are_current(tmp_path, script, folder, names):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True)
    for name in names:
        assert filecmp.cmp(tmp_path / name, ROOT / folder / name, shallow=False), name


# ---------------------------------------------------------------------------
# Lowest level in a window
# ---------------------------------------------------------------------------

def test_lowest_inside_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.2, 1.1, 0.7, 1.0, 0.2])
    assert lowest(time, values, 0.5, 3.5) == pytest.approx(0.6)
    assert lowest(time, values, 0.5, 2.5) == pytest.approx(0.7)


def test_lowest_interpolates_window_ends():
    time = np.array([0.0, 2.0])
    values = np.array([1.2, 0.2])
    assert lowest(time, values, 0.0, 1.0) == pytest.approx(0.7)
    assert lowest(time, values[::-1].copy(), 1.0, 2.0) == pytest.approx(0.7)


def test_lowest_outside_run():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveError):
        lowest(time, np.array([1.0, 1.0]), 0.5, 1.5)
    with pytest.raises(WaveError):
        lowest(time, np.array([1.0, 1.0]), 0.8, 0.2)
