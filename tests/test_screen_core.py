# ---------------------------------------------------------------------------
# test_screen_core.py  -  screen decks and the core screen's verdict
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from meas import screen, screen_core, sequences
from meas.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.08


# ---------------------------------------------------------------------------
# Synthetic screen runs
# ---------------------------------------------------------------------------

def waves_reading(words):
    """Q levels that present each checked read's word, in read order, at its sample."""
    schedule = sequences.screen()
    time = np.arange(0.0, schedule.end_ns(), 0.05)
    waves = {"time": time * 1e-9}
    rises = schedule.rises()
    reads = [index for index, cycle in enumerate(schedule.cycles)
             if cycle.op == "read" and cycle.check]
    assert len(reads) == len(words)
    for bit in range(sequences.BITS):
        level = np.zeros_like(time)
        for index, word in zip(reads, words):
            level[time >= rises[index] + 1.0] = VDD * ((word >> bit) & 1)
        waves[f"q{bit}"] = level
    waves["wwl5"] = np.zeros_like(time)
    return waves


DATA = sequences.SCREEN_DATA
HELD = DATA | (1 << sequences.SCREEN_WEAK_BIT)
PASS_HELD = DATA | (1 << sequences.SCREEN_PASS_BIT)


def figures(weak, healthy, boundary, normal):
    return screen_core.verdict(waves_reading([weak, healthy, boundary, normal]),
                               sequences.screen(), VDD)


def test_weak_bit_held_is_caught():
    result = figures(HELD, DATA, DATA, HELD)
    assert result == {"healthy_bits_right": 16, "weak_caught": 1, "weak_word_others_right": 15,
                      "pass_written": 1, "pass_word_others_right": 15, "weak_written_normal": 0}


def test_weak_bit_written_is_not_caught():
    result = figures(DATA, DATA, DATA, DATA)
    assert (result["weak_caught"], result["weak_written_normal"]) == (0, 1)


def test_caught_by_the_screen_alone():
    result = figures(HELD, DATA, DATA, DATA)
    assert (result["weak_caught"], result["weak_written_normal"]) == (1, 1)


def test_boundary_cell_overkilled():
    result = figures(HELD, DATA, PASS_HELD, HELD)
    assert (result["pass_written"], result["pass_word_others_right"]) == (0, 15)


def test_misses_are_kept_apart_by_word():
    # a miss of two bits in one word at a time, each word in turn
    assert figures(HELD, DATA ^ 0b11, DATA, HELD)["healthy_bits_right"] == 14
    result = figures(HELD ^ 0b11, DATA, DATA, HELD)
    assert (result["weak_word_others_right"], result["healthy_bits_right"]) == (13, 16)
    result = figures(HELD, DATA, DATA ^ 0b11, HELD)
    assert (result["pass_word_others_right"], result["pass_written"]) == (13, 1)


def test_wave_without_a_bit_fails():
    waves = waves_reading([DATA, DATA, DATA, DATA])
    del waves["q3"]
    with pytest.raises((KeyError, WaveError)):
        screen_core.verdict(waves, sequences.screen(), VDD)


def test_write_wordline_level_known_answer():
    waves = waves_reading([DATA, DATA, DATA, DATA])
    schedule = sequences.screen()
    start = schedule.starts()[1]
    inside = (waves["time"] >= (start + 10.5) * 1e-9) & (waves["time"] <= (start + 19.0) * 1e-9)
    waves["wwl5"][inside] = 0.93
    assert screen_core.write_wordline(waves, schedule) == pytest.approx(0.93)


# ---------------------------------------------------------------------------
# Sequences and decks
# ---------------------------------------------------------------------------

def test_screen_sequence_flips_every_bit():
    assert sequences.SCREEN_START ^ sequences.SCREEN_DATA == 0xFFFF


def test_vwl_back_at_vdd_before_the_first_read():
    schedule = sequences.screen()
    points = sequences.screen_vwl_points(schedule, 0.15)
    assert points[0][1] == "{vdd-0.15}"
    assert points[-1][1] == "{vdd}"
    first_read_rise = schedule.rises()[4]
    assert points[-1][0] < first_read_rise
    last_write_fall = schedule.rises()[3] + schedule.cycles[3].high_ns
    assert points[-2][0] > last_write_fall


@pytest.mark.parametrize("case, word, bit, width", [
    ("screen_weak_cell.sp", sequences.SCREEN_WEAK_WORD, sequences.SCREEN_WEAK_BIT, "weak_width_um"),
    ("screen_pass_cell.sp", sequences.SCREEN_PASS_WORD, sequences.SCREEN_PASS_BIT, "pass_width_um"),
])
def test_case_places_the_screen_device(case, word, bit, width):
    text = (ROOT / "tests" / "cases" / case).read_text()
    assert text.startswith("* Test input, not part of the macro")
    card = " ".join(line.lstrip("+ ") for line in text.splitlines()
                    if line and not line.startswith("*"))
    q = sequences.column_node(bit, f"xcell{word}", "q")
    qb = sequences.column_node(bit, f"xcell{word}", "qb")
    assert card.split()[1:6] == [q, qb, "vdda", "vdda", "sg13_lv_pmos"]
    assert f"w={{{width}*1e-6}}" in card
    assert f"l={screen.LENGTH_UM:.2f}u" in card
    # a boundary cell starts at 1 and is written 0
    assert (sequences.SCREEN_START >> bit) & 1 == 1
    assert (sequences.SCREEN_DATA >> bit) & 1 == 0


def test_supply_bench_screen_level_matches():
    text = (ROOT / "benches" / "wl_supply.sp").read_text()
    value = float(re.search(r"^\.param screen_dv = (\S+)", text, re.M).group(1))
    assert value == pytest.approx(1e-3 * screen.SCREEN_DV_MV)


def test_core_deck_carries_the_weak_cell_and_vwl(tmp_path):
    text = screen_core.core_deck("header.spice", "netlist.spice", "cells.spice", 1.25, 0.5, 150)
    assert ".param weak_width_um = 1.25" in text
    assert ".param pass_width_um = 0.5" in text
    assert f".include {screen_core.WEAK_CASE}" in text
    assert re.search(r"^vvwl\s+vwl\s+0 pwl\( 0n \{vdd-0.15\}", text, re.M)
    assert "+ vdd vdda vwl 0 sram_core" in text


def test_retention_level_matches_its_row():
    rows = tomllib.loads((ROOT / "signoff" / "novatestsram.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "retention")
    assert row["max"] == pytest.approx(0.9 * 1e3 * sequences.RETENTION_VDDA)


def test_retention_deck_lowers_vdda_alone():
    text = (ROOT / "benches" / "retention.sp").read_text()
    assert re.search(r"^vdda\s+vdda\s+0 pwl\(.* 0\.25 ", text, re.M)
    assert re.search(r"^vdd\s+vdd\s+0 \{vdd\}$", text, re.M)
    assert re.search(r"^vvwl\s+vwl\s+0 \{vdd\}$", text, re.M)


def test_screen_decks_take_the_timing_class():
    from benches.generate import FUNCTIONAL, TIMING
    from meas import screen_march
    decks = [screen_core.core_deck("h", "n", "s", 1.0, 0.5, 60),
             screen_march.deck("h", "n", "s", 60, 1.0),
             (ROOT / "benches" / "retention.sp").read_text()]
    for text in decks:
        assert f".options {TIMING['options']}\n" in text
        assert FUNCTIONAL["options"] not in text
