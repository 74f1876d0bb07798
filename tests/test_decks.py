# ---------------------------------------------------------------------------
# test_decks.py  -  PWL sources of every bench deck
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?$")


def cards(text):
    """Deck cards with their + continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def seconds(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise ValueError(f"not a time: {word}")
    return float(match.group(1)) * SCALE[match.group(2)]


def pwl_times(text):
    """(source name, times) of each PWL source in a deck."""
    sources = []
    for card in cards(text):
        match = re.search(r"\bpwl\s*\((.*)\)", card, re.I)
        if not match:
            continue
        words = match.group(1).split()
        if len(words) % 2:
            raise ValueError(f"odd PWL point count in {card.split()[0]}")
        sources.append((card.split()[0], [seconds(word) for word in words[0::2]]))
    return sources


def rising(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_step_is_caught():
    deck = "title\nv1 a 0 pwl( 0n 0 1000n 0\n+ 1000n {vdd} 2000n {vdd} )\n"
    [(name, times)] = pwl_times(deck)
    assert name == "v1" and times == pytest.approx([0, 1e-6, 1e-6, 2e-6])
    assert not rising(times)


def test_exact_times_rise():
    deck = "title\nv1 a 0 pwl( 0n 0 1000n 0 1000.1n {vdd} 1.5u {vdd} )\n"
    [(_, times)] = pwl_times(deck)
    assert rising(times)


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        pwl_times("title\nv1 a 0 pwl( 0n 0 ten 1 )\n")


# ---------------------------------------------------------------------------
# Committed and freshly generated decks
# ---------------------------------------------------------------------------

def deck_paths():
    return sorted((ROOT / "benches").glob("*.sp"))


@pytest.mark.parametrize("path", deck_paths(), ids=lambda path: path.name)
def test_committed_pwl_times_rise(path):
    for name, times in pwl_times(path.read_text()):
        assert rising(times), f"{path.name}: {name} has a time that does not rise"


@pytest.mark.parametrize("flag", [[], ["--schematic"]])
def test_generated_pwl_times_rise(tmp_path, flag):
    subprocess.run([sys.executable, str(ROOT / "benches/generate.py"), *flag, str(tmp_path)],
                   check=True)
    decks = sorted(tmp_path.glob("*.sp"))
    assert decks
    for path in decks:
        sources = pwl_times(path.read_text())
        assert sources, path.name
        for name, times in sources:
            assert rising(times), f"{path.name}: {name} has a time that does not rise"


# ---------------------------------------------------------------------------
# CLK high window of the long-high read
# ---------------------------------------------------------------------------

LONG_HIGH_NS = 50.0


def pwl_points(text, source):
    """(times in s, level words) of one named PWL source."""
    for card in cards(text):
        if card.split()[0].lower() != source:
            continue
        words = re.search(r"\bpwl\s*\((.*)\)", card, re.I).group(1).split()
        return [seconds(word) for word in words[0::2]], words[1::2]
    raise ValueError(f"no PWL source {source}")


def longest_high_ns(text):
    """Longest CLK high time, from the middle of its rise to the middle of its fall."""
    times, levels = pwl_points(text, "vclk")
    high = [level != "0" for level in levels]
    middles, longest = [], 0.0
    for index in range(1, len(times)):
        if high[index] != high[index - 1]:
            middles.append(((times[index] + times[index - 1]) / 2, high[index]))
    for (start, rose), (end, _) in zip(middles, middles[1:]):
        if rose:
            longest = max(longest, (end - start) * 1e9)
    return longest


def test_high_window_known_answer():
    deck = ("title\nvclk clk 0 pwl( 0n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0\n"
            "+ 30n 0 30.1n {vdd} 79.9n {vdd} 80n 0 )\n")
    assert longest_high_ns(deck) == pytest.approx(49.9)
    shorter = deck.replace("79.9n {vdd} 80n 0", "50n {vdd} 50.1n 0")
    assert longest_high_ns(shorter) == pytest.approx(20.0)


def test_deck_without_clock_fails():
    with pytest.raises(ValueError):
        longest_high_ns("title\nvdd vdd 0 1.2\n")


def test_committed_long_high_window():
    text = (ROOT / "benches" / "long_high.sp").read_text()
    assert round(longest_high_ns(text), 6) >= LONG_HIGH_NS


def test_generated_long_high_window(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/generate.py"), str(tmp_path)],
                   check=True)
    assert round(longest_high_ns((tmp_path / "long_high.sp").read_text()), 6) >= LONG_HIGH_NS
