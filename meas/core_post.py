# ---------------------------------------------------------------------------
# core_post.py  -  figures of the full-core benches
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.core_post BENCH` with SIGNOFF_DIR set."""

import os
import sys

import numpy as np

from meas import sequences
from meas.waves import (LOW_BAND, WaveError, average, compare_reads, crossing, edges,
                        level_time, load_wrdata, logic_level, lowest, run_cost,
                        settle_time, undefined_outputs, value_at)

BITS = sequences.BITS


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def supply_current(waves, start_ns, stop_ns):
    """Average current into the periphery, array and write-wordline supplies, A."""
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    return tuple(-average(waves["time"], waves[name], start, stop)
                 for name in ("i_vdd", "i_vdda", "i_vwl"))


def require_defined(waves, when_ns, vdd):
    """An averaging window may open only on settled outputs."""
    for bit in range(BITS):
        level = waves[f"q{bit}"][waves["time"] <= when_ns * 1e-9][-1]
        print(f"# q{bit} at {when_ns:g} ns: {level:.3f} V")
    undefined = undefined_outputs(waves, when_ns, vdd)
    if undefined:
        raise WaveError(f"Q bits {undefined} between 10 % and 90 % of VDD "
                        f"when the window opens at {when_ns:g} ns")


def report_reads(waves, sequence, vdd):
    right, misses = compare_reads(waves, sequence.expected_reads(), vdd)
    for cycle, bit, expected, level in misses:
        print(f"# miss: cycle {cycle} bit {bit} expected {expected} read {level}")
    figure("bits_right", right, 6)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def readback(waves, sequence, vdd):
    report_reads(waves, sequence, vdd)

    starts = sequence.starts()
    window_open = starts[1]
    require_defined(waves, window_open, vdd)

    # blocks of 16 cycles: writes, reads, inverse writes, reads
    blocks = []
    for block in range(4):
        first = 1 + 16 * block
        stop = starts[first + 16] if first + 16 < len(starts) else sequence.end_ns() - sequences.LOW_NS
        blocks.append(sum(supply_current(waves, starts[first], stop)) * 1e6)
        figure(f"idd_block{block + 1}_ua", blocks[-1])
    spread = max(abs(blocks[0] - blocks[2]) / blocks[0], abs(blocks[1] - blocks[3]) / blocks[1])
    figure("idd_block_spread_pct", 100 * spread)

    stop = sequence.end_ns() - sequences.LOW_NS
    periphery, array, wordline = supply_current(waves, window_open, stop)
    figure("idd_avg_ua", (periphery + array + wordline) * 1e6)
    figure("idd_periphery_ua", periphery * 1e6)
    figure("idd_array_ua", array * 1e6)
    figure("idd_vwl_ua", wordline * 1e6)

    figure("rbl_read1_min_mv", 1e3 * read_one_floor(waves, sequence))


def read_one_floor(waves, sequence):
    """Lowest read bitline of a column reading 1, over every checked read's high phase."""
    time = waves["time"]
    rises = sequence.rises()
    levels = []
    for cycle, word, _ in sequence.expected_reads():
        rise = rises[cycle] * 1e-9
        fall = rise + sequence.cycles[cycle].high_ns * 1e-9
        levels += [lowest(time, waves[f"rbl{bit}"], rise, fall)
                   for bit in range(BITS) if (word >> bit) & 1]
    if not levels:
        raise WaveError("no read of 1 to measure")
    return min(levels)


def walking(waves, sequence, vdd):
    report_reads(waves, sequence, vdd)


def q_movement(time, values, clock, sample, bit, vdd):
    """Time from CLK until Q leaves its old level, and how long a Q that ends
    where it began stays away (None where Q never moves).

    Q leaves its level when it passes 10 % of VDD from it; both crossings
    are interpolated between the time points on either side, as in
    settle_time, so a coarse step does not make them late.
    """
    band = LOW_BAND * vdd
    points = np.nonzero((time > clock) & (time < sample))[0]
    before = value_at(time, values, clock)
    away = points[np.abs(values[points] - before) > band]
    if not len(away):
        return None, None
    first, last = away[0], away[-1]
    # when Q leaves within the first step the point before lies at or before
    # CLK, and the crossing is taken as no earlier than CLK
    leave = max(clock, float(level_time(time[first - 1], time[first], values[first - 1],
                                        values[first],
                                        before + np.copysign(band, values[first] - before))))
    pulse = None
    if logic_level(before, vdd) == bit:
        if last + 1 < len(time) and abs(values[last + 1] - before) <= band:
            back = float(level_time(time[last], time[last + 1], values[last], values[last + 1],
                                    before + np.copysign(band, values[last] - before)))
        else:
            back = time[last]  # still away at the last point: as sampled
        pulse = back - leave
    return leave - clock, pulse


def read_delays(waves, sequence, vdd):
    """(cycle, word, delay in s) from CLK at half supply to the last Q bit in
    its final band, for each checked read."""
    time = waves["time"]
    rises = [rise * 1e-9 for rise in sequence.rises()]
    delays = []
    for cycle, word, sample_ns in sequence.expected_reads():
        clock = crossing(time, waves["clk"], vdd / 2, True, rises[cycle] - 0.5e-9)
        settled = max(settle_time(time, waves[f"q{bit}"], clock, sample_ns * 1e-9,
                                  vdd * ((word >> bit) & 1), vdd) for bit in range(BITS))
        delays.append((cycle, word, settled - clock))
    return delays


def access(waves, sequence, vdd):
    report_reads(waves, sequence, vdd)
    time = waves["time"]
    rises = [rise * 1e-9 for rise in sequence.rises()]

    delays = read_delays(waves, sequence, vdd)
    for cycle, _, delay in delays:
        print(f"# cycle {cycle}: clock to last Q {1e9 * delay:.4f} ns")
    figure("clk_to_q_ns", 1e9 * max(delay for _, _, delay in delays))

    # Q held from CLK, and the pulse of a read of 0 through a precharged bitline
    holds, pulses = [], []
    for cycle, word, sample_ns in sequence.expected_reads(unchecked=True):
        clock = crossing(time, waves["clk"], vdd / 2, True, rises[cycle] - 0.5e-9)
        for bit in range(BITS):
            hold, pulse = q_movement(time, waves[f"q{bit}"], clock, sample_ns * 1e-9,
                                     (word >> bit) & 1, vdd)
            if hold is not None:
                holds.append(hold)
            if pulse is not None:
                pulses.append(pulse)
    if not holds:
        raise WaveError("no Q bit moved in any read")
    figure("clk_to_q_min_ns", 1e9 * min(holds))
    figure("q_pulse_ns", 1e9 * max(pulses) if pulses else 0.0)

    # write-bitline pull-ups wait for the wordline
    margins = []
    for cycle, line in ((1, "wwl0"), (2, "wwl15")):
        fall = rises[cycle] + sequence.cycles[cycle].high_ns * 1e-9
        wordline = crossing(time, waves[line], 0.1 * vdd, False, fall - 0.5e-9)
        pull_up = crossing(time, waves["pu_n"], vdd / 2, False, fall - 0.5e-9)
        margins.append(pull_up - wordline)
    figure("pu_margin_ps", 1e12 * min(margins))

    # the write bitline that is not pulled low stays up while WWL is high
    floors = []
    for cycle, line, undriven in ((1, "wwl0", "wbl0"), (2, "wwl15", "wblb0")):
        rise = rises[cycle] - 0.5e-9
        opens = crossing(time, waves[line], vdd / 2, True, rise)
        closes = crossing(time, waves[line], vdd / 2, False, opens)
        floors.append(lowest(time, waves[undriven], opens, closes))
    figure("undriven_wbl_min_pct", 100 * min(floors) / vdd)

    # precharge off before the read wordline
    cycle = 3
    precharge = crossing(time, waves["pre_n"], vdd / 2, True, rises[cycle] - 0.5e-9)
    wordline = crossing(time, waves["rwl0"], vdd / 2, True, rises[cycle] - 0.5e-9)
    figure("precharge_margin_ps", 1e12 * (wordline - precharge))


def write_hold(waves, sequence, vdd):
    report_reads(waves, sequence, vdd)
    time = waves["time"]
    rises = [rise * 1e-9 for rise in sequence.rises()]

    data_margins, select_margins = [], []
    for cycle, data_rising in ((1, True), (5, False)):
        wordline = crossing(time, waves["wwl3"], 0.1 * vdd, False, rises[cycle])
        data = crossing(time, waves["dl0"], vdd / 2, data_rising, rises[cycle])
        select = crossing(time, waves["sel12"], 0.1 * vdd, True, rises[cycle])
        data_margins.append(data - wordline)
        select_margins.append(select - wordline)
    figure("data_after_wwl_ps", 1e12 * min(data_margins))
    figure("select_after_wwl_ps", 1e12 * min(select_margins))


def long_high(waves, sequence, vdd):
    report_reads(waves, sequence, vdd)
    rise = sequence.rises()[1] * 1e-9
    fall = rise + sequence.cycles[1].high_ns * 1e-9
    inside = (waves["time"] >= rise) & (waves["time"] <= fall)
    lowest = min(waves["rbl0"][inside].min(), waves["rbl15"][inside].min())
    figure("rbl_min_mv", 1e3 * lowest)


def standby(waves, sequence, vdd):
    report_reads(waves, sequence, vdd)
    end = sequence.end_ns()
    window_open = end - 200.0
    require_defined(waves, window_open, vdd)
    periphery, array, wordline = supply_current(waves, window_open, end)
    total = periphery + array + wordline
    figure("idd_na", total * 1e9)
    figure("idd_array_na", array * 1e9)
    figure("idd_periphery_na", periphery * 1e9)
    figure("idd_vwl_na", wordline * 1e9)
    figure("leakage_per_bit_na", total * 1e9 / (sequences.WORDS * BITS))


def retention(waves, sequence, vdd):
    """Every word read after the hold at the retention level, and that level."""
    report_reads(waves, sequence, vdd)
    figure("vdda_min_mv", 1e3 * waves["vdda"].min())


def start(waves, sequence, vdd):
    """Storage nodes and output latches at their .ic levels while CLK is still low."""
    when = sequences.START_CHECK_NS
    nodes = sequences.state_nodes(sequence.initial)
    right = 0
    for name, _, one in nodes:
        level = logic_level(value_at(waves["time"], waves[name], when * 1e-9), vdd)
        if level == one:
            right += 1
        else:
            print(f"# {name} at {when:g} ns: expected {one}, found {level}")
    figure("nodes_right", right, 6)
    figure("nodes", len(nodes), 6)


def march(waves, sequence, vdd):
    """Pass flag, operation count and DONE time of the controller's run."""
    time = waves["time"]
    half = vdd / 2
    start_rise = crossing(time, waves["start"], half, True, 0.0)
    falls = edges(time, waves["clk"], half, rising=False)
    rises = edges(time, waves["clk"], half, rising=True)
    launch = falls[falls > start_rise]
    if not len(launch):
        raise WaveError("no CLK fall after START rose")
    launch = launch[0]

    done = edges(time, waves["done"], half, rising=True)
    done = done[done > launch]
    end = done[0] if len(done) else time[-1]
    operations = rises[(rises > launch) & (rises < end)]
    writes = sum(value_at(time, waves["twe"], rise) > half for rise in operations)
    after = time > launch
    failed = bool(np.any(waves["fail"][after] > half))

    # test pins settle between CLK edges, away from the rise that latches them
    pin_edges = np.sort(np.concatenate([
        edges(time, waves[pin], half, rising)
        for pin in ("ta0", "ta1", "ta2", "ta3", "twe", "td") for rising in (True, False)]))
    setup, hold = [], []
    for rise in operations:
        before = pin_edges[pin_edges < rise]
        later = pin_edges[pin_edges > rise]
        if len(before):
            setup.append(rise - before[-1])
        if len(later):
            hold.append(later[0] - rise)

    passed = (len(done) > 0 and not failed and len(operations) == sequences.MARCH_OPERATIONS
              and writes == sequences.MARCH_WRITES)
    print(f"# START sampled at {launch * 1e9:.2f} ns, DONE "
          + (f"rose at {done[0] * 1e9:.2f} ns" if len(done) else "never rose")
          + f", FAIL {'rose' if failed else 'stayed low'}")
    figure("pass", int(passed), 6)
    figure("operations", len(operations), 6)
    figure("writes", writes, 6)
    figure("done_ns", (done[0] if len(done) else 0.0) * 1e9, 6)
    # whole cycles: DONE rises a bridge and a buffer after its CLK fall
    figure("done_cycles", round(((done[0] if len(done) else launch) - launch)
                                / (rises[1] - rises[0])), 6)
    if setup and hold:
        figure("pin_setup_min_ns", min(setup) * 1e9)
        figure("pin_hold_min_ns", min(hold) * 1e9)


BENCHES = {function.__name__: function for function in
           (readback, walking, access, write_hold, long_high, standby, start, march,
            retention)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.core_post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("core_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2

    names = [short for short, _ in sequences.saved(name)]
    try:
        waves = load_wrdata(os.path.join(folder, f"{name}_waves.txt"), names)
        BENCHES[name](waves, sequences.SEQUENCES[name](), float(vdd))
        with open(os.path.join(folder, "run.log")) as handle:
            seconds, points = run_cost(handle.read())
    except (WaveError, OSError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1
    figure("cpu_s", seconds)
    figure("tran_steps", points, 8)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
