# ---------------------------------------------------------------------------
# screen_core.py  -  underdrive screen on the whole core
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.screen_core` by signoff, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.

The boundary cell at the weak-cell threshold is found at the corner by the
cell-level search, placed in word 5, bit 7 of the core through
tests/cases/screen_weak_cell.sp, and the screen's writes and reads run on
the whole core with the extracted column.
"""

import os
import sys
from pathlib import Path

from benches.generate import deck
from meas import screen, sequences
from meas.core_post import figure
from meas.margins import MarginError
from meas.waves import WaveError, compare_reads, load_wrdata
from model import spice

ROOT = Path(__file__).resolve().parent.parent
WEAK_CASE = ROOT / "tests" / "cases" / "screen_weak_cell.sp"
PASS_CASE = ROOT / "tests" / "cases" / "screen_pass_cell.sp"
BITS = sequences.BITS


class CoreScreenError(Exception):
    """A run or a wave file that leaves no verdict."""


# ---------------------------------------------------------------------------
# Deck and verdict
# ---------------------------------------------------------------------------

def core_includes(header, netlist, standard_cells):
    return [f".include {header}", f".include {netlist}", f".include {standard_cells}",
            f".include {ROOT}/spice/array.spice",
            f".include {ROOT}/spice/sram_core.spice"]


def boundary_lines(weak_um, pass_um=None):
    """The boundary cells, test inputs, for a deck of the whole core."""
    rule = "* " + "-" * 75
    lines = [rule, "* Boundary cells, test inputs", rule, "",
             f".param weak_width_um = {weak_um:.6g}", f".include {WEAK_CASE}"]
    if pass_um is not None:
        lines += [f".param pass_width_um = {pass_um:.6g}", f".include {PASS_CASE}"]
    return lines + [""]


def core_deck(header, netlist, standard_cells, weak_um, pass_um, dv_mv, flat=True):
    """The screen sequence on sram_core with both boundary cells in place."""
    schedule = sequences.screen()
    return deck("screen", schedule, flat, includes=core_includes(header, netlist, standard_cells),
                vwl=sequences.screen_vwl_points(schedule, 1e-3 * dv_mv),
                extra=boundary_lines(weak_um, pass_um))


def write_wordline(waves, schedule):
    """Highest level of the weak word's write wordline in its write cycle, V."""
    index = next(index for index, cycle in enumerate(schedule.cycles)
                 if cycle.op == "write" and cycle.address == sequences.SCREEN_WEAK_WORD)
    start = schedule.starts()[index] * 1e-9
    stop = start + (schedule.cycles[index].low_ns + schedule.cycles[index].high_ns) * 1e-9
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if not inside.any():
        raise CoreScreenError("no time point in the weak word's write cycle")
    return waves["wwl5"][inside].max()


def verdict(waves, schedule, vdd):
    """Figures of the screen sequence's reads, by name."""
    _, misses = compare_reads(waves, schedule.expected_reads(), vdd)
    for cycle, bit, expected, level in misses:
        print(f"# miss: cycle {cycle} bit {bit} expected {expected} read {level}")
    reads = [(index, cycle.address) for index, cycle in enumerate(schedule.cycles)
             if cycle.op == "read" and cycle.check]

    def missed(word, which=0):
        cycle = [index for index, address in reads if address == word][which]
        return [bit for index, bit, *_ in misses if index == cycle]

    def others(word, bit):
        return BITS - 1 - len([other for other in missed(word) if other != bit])

    weak, boundary = sequences.SCREEN_WEAK_BIT, sequences.SCREEN_PASS_BIT
    return {"healthy_bits_right": BITS - len(missed(sequences.SCREEN_HEALTHY_WORD)),
            "weak_caught": int(weak in missed(sequences.SCREEN_WEAK_WORD)),
            "weak_word_others_right": others(sequences.SCREEN_WEAK_WORD, weak),
            "pass_written": int(boundary not in missed(sequences.SCREEN_PASS_WORD)),
            "pass_word_others_right": others(sequences.SCREEN_PASS_WORD, boundary),
            "weak_written_normal": int(weak not in missed(sequences.SCREEN_WEAK_WORD, 1))}


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def environment():
    for path in (WEAK_CASE, PASS_CASE):
        if not path.is_file():
            raise CoreScreenError(f"missing: {path}")
    return spice.signoff_environment()


def main():
    try:
        folder, header, netlist, vdd = environment()
        weak_um, weak_mv = screen.boundary_width(folder / "search_weak", header, netlist, vdd,
                                                 screen.WEAK_MV)
        pass_um, pass_mv = screen.boundary_width(folder / "search_pass", header, netlist, vdd,
                                                 screen.PASS_MV)
        figure("weak_width_um", weak_um)
        figure("weak_margin_mv", weak_mv)
        figure("pass_width_um", pass_um)
        figure("pass_margin_mv", pass_mv)
        figure("screen_dv_mv", screen.SCREEN_DV_MV)

        standard_cells = spice.kit_file(spice.STANDARD_CELLS)
        log = spice.run(core_deck(header, netlist, standard_cells, weak_um, pass_um,
                                  screen.SCREEN_DV_MV), folder / "core")
        names = [short for short, _ in sequences.saved("screen")]
        waves = load_wrdata(folder / "core" / "screen_waves.txt", names)
        schedule = sequences.screen()
        results = verdict(waves, schedule, vdd)
        wordline = write_wordline(waves, schedule)
    except (screen.ScreenError, MarginError, spice.SimulationError, WaveError,
            CoreScreenError, OSError) as error:
        print(f"screen_core: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        figure(name, value, 6)
    figure("wwl_write_mv", 1e3 * wordline)
    figure("cpu_s", spice.cpu_seconds(log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
