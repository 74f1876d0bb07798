# ---------------------------------------------------------------------------
# core.py  -  short full-core read deck and its clock to Q
# ---------------------------------------------------------------------------

from pathlib import Path

from benches.generate import (TIMING, clock_points, initial_conditions, input_changes, macro,
                              pwl, steps)
from meas.sequences import BITS, Cycle, Sequence
from meas.core_post import read_delays
from meas.waves import crossing, load_wrdata

ROOT = Path(__file__).resolve().parent.parent
RULE = "* " + "-" * 75

# Word 0 reads 1 and word 15 reads 0 in every column. Rows 1 to 14 hold 0,
# so 14 unselected cells leak onto each read bitline in the read of 0.
READ_ONE_WORD = 0
READ_ZERO_WORD = 15
PROBES = [("rwl15", "xdut.rwl15"), ("rbl0", "xdut.xarray.xcolumn0.rbl")]


def sequence():
    cycles = [Cycle("read", READ_ZERO_WORD, check=False),
              Cycle("read", READ_ONE_WORD),
              Cycle("read", READ_ZERO_WORD)]
    return Sequence("model", cycles, {READ_ONE_WORD: 0xFFFF})


def saved():
    vectors = [("clk", "v(clk)")]
    vectors += [(f"q{bit}", f"v(q{bit})") for bit in range(BITS)]
    vectors += [(short, f"v({net})") for short, net in PROBES]
    return vectors


def deck(header, netlist, standard_cells, flat=True):
    """Three read cycles of sram_core built as benches/generate.py builds access."""
    schedule = sequence()
    lines = ["model core bench of sram_core", RULE,
             "* short read deck of the access model", RULE, "",
             f".include {header}", f".include {netlist}", f".include {standard_cells}",
             f".include {ROOT}/spice/array.spice",
             f".include {ROOT}/spice/sram_core.spice", "",
             "vdd    vdd    0 {vdd}", "vdda   vdda   0 {vdd}", "vvwl   vwl    0 {vdd}",
             "vbench vbench 0 {vdd}", ""]

    lines += pwl("vclk clk_pin 0", clock_points(schedule))
    lines.append("xbuf_clk clk clk_pin vbench 0 sg13g2_buf_8")
    for pin, changes in input_changes(schedule).items():
        lines += pwl(f"v{pin} {pin}_pin 0", steps(changes))
        lines.append(f"xbuf_{pin} {pin} {pin}_pin vbench 0 sg13g2_buf_2")
    lines += ["", "vtest test_pin 0 0",
              "xbuf_test test_low test_pin vbench 0 sg13g2_buf_2", ""]

    d_nets = [f"d{bit}" for bit in range(BITS)]
    lines += macro(["a0", "a1", "a2", "a3", "we"] + d_nets, ["test_low"] * 7)
    lines += initial_conditions(schedule, flat)

    vectors = " ".join(vector for _, vector in saved())
    lines += ["", "* the access bench's timing class",
              f".options {TIMING['options']}",
              f".tran 0.1n {schedule.end_ns():g}n 0 {TIMING['largest']}", "",
              ".control", "set num_threads=1", "save " + vectors, "run",
              "rusage totiter traniter tranpoints", "rusage time",
              f"wrdata core.txt {vectors}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def clock_to_q(folder, vdd):
    """Largest clock to last Q over the checked reads, as meas/core_post.py's access.

    A Q bit that is not in its final band at the sample time raises WaveError.
    Returns the largest delay in s, each read's (cycle, word, delay), and
    (CLK edge, RWL at half supply, waves) of the read of 0.
    """
    schedule = sequence()
    waves = load_wrdata(Path(folder) / "core.txt", [short for short, _ in saved()])
    time = waves["time"]
    rises = [rise * 1e-9 for rise in schedule.rises()]

    delays = read_delays(waves, schedule, vdd)

    cycle = len(schedule.cycles) - 1
    clock = crossing(time, waves["clk"], vdd / 2, True, rises[cycle] - 0.5e-9)
    wordline = crossing(time, waves["rwl15"], vdd / 2, True, clock)
    return max(delay for _, _, delay in delays), delays, (clock, wordline, waves)


def steps_of_read(read_zero, v_trip, delay):
    """The read of 0 in column 0 cut at RWL half supply and at the sense trip."""
    clock, wordline, waves = read_zero
    trip = crossing(waves["time"], waves["rbl0"], v_trip, False, wordline)
    return (f"core read of 0, column 0: CLK to RWL {1e9 * (wordline - clock):.4f} ns, "
            f"RWL to RBL at the trip {1e9 * (trip - wordline):.4f} ns, "
            f"trip to the last Q {1e9 * (clock + delay - trip):.4f} ns")
