#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# generate.py  -  writes the full-core bench decks
# ---------------------------------------------------------------------------
"""Types out one ngspice deck for each schedule in meas/sequences.py.

Usage: python3 benches/generate.py [--schematic] [OUTPUT_FOLDER]   (default: benches/)

The decks name the inner nodes of the column as its flat extraction does
(xcell0_q for the schematic's xcell0.q), because the sign-off configuration
simulates the extracted column and renames no node reached through the
array and the core. --schematic writes the schematic's names instead.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.sequences import (BITS, EDGE_NS, MARCH_START_NS, MARCH_TEST_EN_NS,  # noqa: E402
                            SEQUENCES, WORDS, retention_vdda_points, saved, state_nodes)

TITLES = {
    "readback":   "checkerboard and inverse written and read",
    "walking":    "one bit a word through the functional pins",
    "access":     "clock to output in both data directions",
    "write_hold": "pins moved inside a write cycle",
    "long_high":  "read of 1 with the clock high 50 ns",
    "standby":    "supply current with the clock stopped",
    "start":      "storage nodes and output latches where .ic puts them",
    "march":      "March C- controller in d_cosim on the transistor core",
    "retention":  "every bit read after 1 us with VDDA at the retention level",
    "screen":     "weak and healthy words written with the wordlines underdriven",
}


def nanoseconds(time):
    """A time written exactly, to 0.1 ps, so that no edge becomes a step."""
    return f"{round(time, 4):.12g}n"


def pwl(name, points, indent="+ "):
    """PWL source lines from (time ns, level expression) pairs."""
    words = [f"{nanoseconds(time)} {level}" for time, level in points]
    lines = [f"{name} pwl("]
    for start in range(0, len(words), 6):
        lines.append(indent + " ".join(words[start:start + 6]))
    lines.append(")")
    return [lines[0] + " " + lines[1][2:]] + lines[2:-1] + ["+ )"]


def level(bit):
    return "{vdd}" if bit else "0"


def steps(changes):
    """Turn (time, bit) changes into PWL points with EDGE_NS edges."""
    points = [(0.0, level(changes[0][1]))]
    current = changes[0][1]
    for time, bit in changes[1:]:
        if bit == current:
            continue
        points.append((time, level(current)))
        points.append((time + EDGE_NS, level(bit)))
        current = bit
    return points


def input_changes(sequence):
    """Per pin, the (time, bit) list that the schedule asks for."""
    starts = sequence.starts()
    rises = sequence.rises()
    pins = {f"a{bit}": [] for bit in range(4)}
    pins["we"] = []
    pins.update({f"d{bit}": [] for bit in range(BITS)})

    data = 0
    for index, cycle in enumerate(sequence.cycles):
        if cycle.early_ns is not None and index > 0:
            time = rises[index - 1] + cycle.early_ns
        else:
            time = starts[index]
        if cycle.op == "write":
            data = cycle.data
        for bit in range(4):
            pins[f"a{bit}"].append((time, (cycle.address >> bit) & 1))
        pins["we"].append((time, int(cycle.op == "write")))
        for bit in range(BITS):
            pins[f"d{bit}"].append((time, (data >> bit) & 1))
    return pins


def clock_points(sequence):
    points = [(0.0, "0")]
    for start, cycle in zip(sequence.starts(), sequence.cycles):
        rise = start + cycle.low_ns
        fall = rise + cycle.high_ns
        points += [(rise, "0"), (rise + EDGE_NS, "{vdd}"),
                   (fall, "{vdd}"), (fall + EDGE_NS, "0")]
    return points


def continued(head, terms, per_line):
    """A card of terms, per_line a line, on + continuation lines."""
    lines = [head + " " + " ".join(terms[:per_line])]
    for start in range(per_line, len(terms), per_line):
        lines.append("+ " + " ".join(terms[start:start + per_line]))
    return lines


def initial_conditions(sequence, flat):
    """.ic lines: every bit cell, each input latch, each output latch at Q = 0."""
    nodes = state_nodes(sequence.initial, flat)
    cells, outputs = nodes[:2 * WORDS * BITS], nodes[2 * WORDS * BITS:]
    lines = []
    for word in range(WORDS):
        pairs = cells[2 * BITS * word:2 * BITS * (word + 1)]
        terms = [f"v({q})={level(q_one)} v({qb})={level(qb_one)}"
                 for (_, q, q_one), (_, qb, qb_one) in zip(pairs[0::2], pairs[1::2])]
        lines.append(f"* word {word}")
        lines += continued(".ic", terms, 1)
    first = sequence.cycles[0]
    data = first.data if first.op == "write" else 0
    latches = [(f"a{bit}", (first.address >> bit) & 1) for bit in range(4)]
    latches.append(("we", int(first.op == "write")))
    latches += [(f"d{bit}", (data >> bit) & 1) for bit in range(BITS)]
    lines.append("* input latches, holding the first cycle's inputs")
    lines += continued(".ic", [f"v(xdut.xlatch_{name}.s)={level(bit)}" for name, bit in latches], 4)
    lines.append("* output latches")
    lines += continued(".ic", [f"v({net})={level(one)}" for _, net, one in outputs], 4)
    return lines


PLAIN_INCLUDES = ["* The column comes from the configuration, drawn and extracted.",
                  ".include $ROOT/spice/array.spice",
                  ".include $ROOT/spice/sram_core.spice"]


def header(name, includes=PLAIN_INCLUDES, vdda=None, vwl=None):
    """Title, includes and supplies; vdda and vwl are PWL points where they move."""
    rule = "* " + "-" * 75
    lines = [f"{name} bench of sram_core",
             rule, f"* {name}.sp  -  {TITLES[name]}", rule,
             "* Generated by benches/generate.py from meas/sequences.py; edit those,",
             "* not this file.", "", *includes, "",
             rule, "* Supplies", rule, "",
             "* the array, the periphery and the write wordlines are fed apart so",
             "* that each is measured",
             "vdd    vdd    0 {vdd}"]
    lines += pwl("vdda   vdda   0", vdda) if vdda else ["vdda   vdda   0 {vdd}"]
    lines += pwl("vvwl   vwl    0", vwl) if vwl else ["vvwl   vwl    0 {vdd}"]
    return lines + ["vbench vbench 0 {vdd}", ""]


def macro(pins, test_pins):
    rule = "* " + "-" * 75
    q_nets = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [rule, "* Macro and output loads", rule, "",
             f"xdut clk {' '.join(pins[:5])}",
             f"+ {' '.join(pins[5:])}",
             f"+ {q_nets}",
             f"+ {' '.join(test_pins)}",
             "+ vdd vdda vwl 0 sram_core", ""]
    for bit in range(BITS):
        lines.append(f"xload{bit:<2d} qload{bit:<2d} q{bit:<2d} vbench 0 sg13g2_inv_1")
        lines.append(f"xwire{bit:<2d} q{bit:<2d} 0 cparasitic c=10f")
    lines.append("")
    return lines


# ---------------------------------------------------------------------------
# Accuracy classes
# ---------------------------------------------------------------------------

# Gear integration: trapezoidal steps of 0.35 ns rang an output latch over
# while the precharge lifted its read bitline. KLU: at -40 C the default
# sparse solver spent 0.6 s an iteration on this core, KLU 0.05 s. noopiter:
# the plain Newton start never converges against the .ic lines and falls back
# to gmin stepping after 100 iterations, so the deck starts there, which
# reaches the same operating point.
START = "method=gear klu noopiter"

TIMING = {
    "options": START,
    "largest": "1n",
    "reason": ["* Timing bench: its figures are edge times, so ngspice's default step",
               "* control stays."],
}

# Counts, flags and averages only. The setting was taken after every
# functional bench gave equal counts and flags at all five corners with it
# and with the timing class's (design notes, section 11).
FUNCTIONAL = {
    "options": START + " reltol=2e-3 vntol=1e-5 abstol=1e-10",
    "largest": "1n",
    "reason": ["* Functional bench: its figures are counts, flags and averages, so the",
               "* step control is looser than a timing bench's."],
}

# The standby current is an average of a few nA, which moved 3 % at ss_cold
# under the functional setting, against 2 % allowed.
STANDBY = {
    **TIMING,
    "reason": ["* Standby current of a few nA: it moved 3 % at ss_cold under a reltol of",
               "* 2e-3, so ngspice's default step control stays."],
}

CLASSES = {
    "access":     TIMING,
    "write_hold": TIMING,
    "readback":   FUNCTIONAL,
    "walking":    FUNCTIONAL,
    "long_high":  FUNCTIONAL,
    "standby":    STANDBY,
    "start":      FUNCTIONAL,
    "march":      FUNCTIONAL,
    "retention":  TIMING,
    "screen":     TIMING,
}


def transient(name, sequence, flat, reason=(), settings=(), accuracy=None):
    rule = "* " + "-" * 75
    saves = [vector for _, vector in saved(name, flat)]
    accuracy = accuracy or CLASSES[name]
    lines = [rule, "* Initial state", rule, ""]
    lines += initial_conditions(sequence, flat)
    lines.append("")
    lines += [*accuracy["reason"],
              *reason,
              f".options {accuracy['options']}",
              f".tran 0.1n {sequence.end_ns():g}n 0 {accuracy['largest']}", "",
              ".control",
              "set num_threads=1",
              *settings,
              "save " + " ".join(saves),
              "run",
              "rusage totiter traniter tranpoints trancuriters",
              "rusage time",
              f"wrdata {name}_waves.txt " + " ".join(saves),
              ".endc", "",
              ".end"]
    return lines


def deck(name, sequence, flat=True, includes=PLAIN_INCLUDES, vdda=None, vwl=None, extra=()):
    """A functional-pin deck; extra lines go in after the macro."""
    rule = "* " + "-" * 75
    d_nets = [f"d{bit}" for bit in range(BITS)]
    lines = header(name, includes, vdda, vwl)

    lines += [rule, "* Stimulus through kit buffers", rule, ""]
    lines += pwl("vclk clk_pin 0", clock_points(sequence))
    lines.append("xbuf_clk clk clk_pin vbench 0 sg13g2_buf_8")
    lines.append("")
    for pin, changes in input_changes(sequence).items():
        lines += pwl(f"v{pin} {pin}_pin 0", steps(changes))
        lines.append(f"xbuf_{pin} {pin} {pin}_pin vbench 0 sg13g2_buf_2")
    lines += ["", "* test pins held low",
              "vtest test_pin 0 0",
              "xbuf_test test_low test_pin vbench 0 sg13g2_buf_2", ""]

    lines += macro(["a0", "a1", "a2", "a3", "we"] + d_nets, ["test_low"] * 7)
    lines += extra
    lines += transient(name, sequence, flat)
    return "\n".join(lines) + "\n"


CONTROLLER_OUTPUTS = ["fail", "done", "td", "twe", "ta3", "ta2", "ta1", "ta0"]


def march_deck(sequence, flat=True, includes=PLAIN_INCLUDES, vwl=None, extra=(), accuracy=None):
    """The controller in d_cosim drives the core's test pins; the functional pins stay low."""
    rule = "* " + "-" * 75
    lines = header("march", includes, vwl=vwl)

    lines += [rule, "* Clock, TEST_EN and START through kit buffers", rule, ""]
    lines += pwl("vclk clk_pin 0", clock_points(sequence))
    lines.append("xbuf_clk clk clk_pin vbench 0 sg13g2_buf_8")
    lines += pwl("vtest_en test_en_pin 0",
                 [(0.0, "0"), (MARCH_TEST_EN_NS, "0"), (MARCH_TEST_EN_NS + EDGE_NS, "{vdd}")])
    lines.append("xbuf_test_en test_en test_en_pin vbench 0 sg13g2_buf_2")
    lines += pwl("vstart start_pin 0",
                 [(0.0, "0"), (MARCH_START_NS, "0"), (MARCH_START_NS + EDGE_NS, "{vdd}")])
    lines.append("xbuf_start start start_pin vbench 0 sg13g2_buf_2")
    lines += ["", "* functional pins held low",
              "vfunc func_pin 0 0",
              "xbuf_func func_low func_pin vbench 0 sg13g2_buf_2", ""]

    inputs = [f"q{bit}" for bit in reversed(range(BITS))] + ["start", "test_en", "clk"]
    lines += [rule, "* March controller", rule, "",
              "* d_cosim takes each vector's most significant bit first. The bridges",
              "* switch at half supply with 10 ps of delay, and the controller's",
              "* outputs leave with 100 ps edges, so every edge sits on a CLK edge.",
              "* With 1 ps delays the March at fs_hot stopped on a time step too small.",
              ".model march_ctrl d_cosim simulation=\"$ROOT/build/march/march_cosim.so\" delay=10p",
              ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
              ".model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
              "+ t_rise=100p t_fall=100p", ""]
    lines += continued("asense", ["["] + inputs + ["]", "["] + [f"{net}_d" for net in inputs]
                       + ["]", "to_logic"], 12)
    lines += continued("acontrol", ["["] + [f"{net}_d" for net in inputs] + ["]", "["]
                       + [f"{net}_d" for net in CONTROLLER_OUTPUTS] + ["]", "march_ctrl"], 12)
    lines += continued("adrive", ["["] + [f"{net}_d" for net in CONTROLLER_OUTPUTS] + ["]", "["]
                       + [f"{net}_ctl" for net in CONTROLLER_OUTPUTS] + ["]", "to_level"], 12)
    lines += ["", "* test pins through kit buffers; DONE and FAIL into a buffer's load"]
    lines += [f"xbuf_{net} {net} {net}_ctl vbench 0 sg13g2_buf_2" for net in CONTROLLER_OUTPUTS]
    lines.append("")

    lines += macro(["func_low"] * 21, ["test_en", "ta0", "ta1", "ta2", "ta3", "twe", "td"])
    lines += extra
    lines += transient("march", sequence, flat, [
        "* With XSPICE bridges in the circuit ngspice takes a truncation tolerance",
        "* of 1 in place of 7 unless xtrtol is set, which doubled the time points",
        "* of every cycle. xtrtol=7 gives the tolerance of the other benches."],
        ["set xtrtol=7"], accuracy)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the full-core bench decks.")
    parser.add_argument("--schematic", action="store_true",
                        help="name inner column nodes as the schematic does")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "benches")
    options = parser.parse_args()
    options.folder.mkdir(parents=True, exist_ok=True)
    for name, factory in SEQUENCES.items():
        if name == "march":
            text = march_deck(factory(), flat=not options.schematic)
        elif name == "retention":
            text = deck(name, factory(), flat=not options.schematic, vdda=retention_vdda_points())
        else:
            text = deck(name, factory(), flat=not options.schematic)
        (options.folder / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
