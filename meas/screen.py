# ---------------------------------------------------------------------------
# screen.py  -  write-wordline underdrive screen of one bit cell
# ---------------------------------------------------------------------------

import itertools
import math
from pathlib import Path

import numpy as np

from meas.margins import MarginError, check_write_start, load_sweep, write_trip
from model import decks, spice

# Screen level, mid-window through the column's write driver at 1.08 V: the
# weak cell's edge is highest at ss_cold (19.8 mV) and the 200 mV cell's
# lowest at ff_hot (98.8 mV). With an ideal bitline at 0 V the window would
# be 94.8 to 194.8 mV, which overkills in the macro.
SCREEN_DV_MV = 60
WEAK_MV      = 100
PASS_MV      = 200          # the write_margin row's limit

# Test device beside XMPUL. It takes the pull-up's own length because at
# 0.13 um the narrowest device (0.15 um) already brings the ss_cold write
# margin below 200 mV, and the margin there is not monotonic in width.
LENGTH_UM    = 0.40
WIDTH_MIN_UM = 0.15
WIDTH_MAX_UM = 8.0
WIDTH_STEPS  = 12
TOLERANCE_MV = 1.0

# Sweeps
STEP_V       = 0.5e-3
DRIVER_OVERDRIVE_V = 0.3    # wordline sweep past vdd through the write driver
# The write bitline goes on below 0 V, so a cell that is not written still
# gives a trip, negative by its distance from being written.
FLOOR_V      = -0.2

Q  = "v(xcell.q)"
QB = "v(xcell.qb)"


class ScreenError(Exception):
    """A boundary cell or screen window that cannot be found."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def weak_device(name, q, qb, supply, width_um):
    """SPICE line of the test PMOS that weakens the write of 0 into q."""
    if not (math.isfinite(width_um) and width_um >= WIDTH_MIN_UM):
        raise ScreenError(f"test device width {width_um} um is below the kit's {WIDTH_MIN_UM} um")
    return (f"X{name} {q} {qb} {supply} {supply} sg13_lv_pmos "
            f"w={width_um:.6g}u l={LENGTH_UM:.2f}u")


# Every deck holds one cell. With several cells on one swept source, the flip
# of one cell moved the trips of the others.
def cell_deck(title, header, netlist, width_um, wordline, bitline="{vdd}"):
    """One bit cell with Q starting high, its test device (none for width None) and its lines.

    With bitline None the write bitlines come from the column's write driver,
    which pulls WBL low and holds WBLB at vdd (D at 0, WCLK and PU_N high).
    """
    lines = decks.opening(title, header, netlist)
    lines += [".param start = 1", "",
              "xcell wwl 0 wbl wblb vdd vdd 0 bitcell"]
    if width_um is not None:
        lines.append(weak_device("weak", "xcell.q", "xcell.qb", "vdd", width_um))
    lines += ["", "vdd   vdd  0 {vdd}", f"vwwl  wwl  0 {wordline}"]
    if bitline is None:
        lines.append("xwrite wbl wblb 0 vdd vdd vdd 0 write_driver")
    else:
        lines += [f"vwbl  wbl  0 {bitline}", "vwblb wblb 0 {vdd}"]
    lines += ["", ".nodeset v(xcell.q)={vdd*start} v(xcell.qb)={vdd*(1-start)}"]
    return lines


def sweep_commands(source, vdd, name, node):
    return [f"dc {source} {vdd:.6f} {FLOOR_V:.6f} {-STEP_V:.6f}",
            f"wrdata {name} v({node}) {Q} {QB}"]


def margin_deck(header, netlist, vdd, width_um):
    """Write-0 and write-1 sweeps with the write wordline at the supply."""
    lines = cell_deck("screen margin bench", header, netlist, width_um, "{vdd}")

    # The nodeset is a parameter, so the netlist is reloaded to start Q low.
    # The first sweep's cost is printed before the reload clears it.
    commands = (["set wr_singlescale", "set wr_vecnames"]
                + sweep_commands("vwbl", vdd, "write0.dat", "wbl")
                + ["rusage totiter", "rusage time", "alterparam start = 0", "reset"]
                + sweep_commands("vwblb", vdd, "write1.dat", "wblb"))
    return "\n".join(lines + decks.control(commands))


def write_deck(header, netlist, vdd, level, width_um):
    """Write-0 sweep with the write wordline at level."""
    lines = cell_deck("screen write bench", header, netlist, width_um, f"{level:.6f}")
    commands = (["set wr_singlescale", "set wr_vecnames"]
                + sweep_commands("vwbl", vdd, "write0.dat", "wbl"))
    return "\n".join(lines + decks.control(commands))


def wordline_deck(header, netlist, vdd, width_um):
    """Write wordline swept up with WBL at 0 V and Q starting high."""
    lines = cell_deck("screen wordline bench", header, netlist, width_um, "0", bitline="0")
    commands = ["set wr_singlescale", "set wr_vecnames",
                f"dc vwwl 0 {vdd:.6f} {STEP_V:.6f}",
                f"wrdata wordline.dat v(wwl) {Q} {QB}"]
    return "\n".join(lines + decks.control(commands))


def driver_deck(header, netlist, vdd, width_um):
    """Write wordline swept up, WBL pulled low by the column's own write driver.

    The driver's two series NMOS hold WBL up by the current that a weak cell
    draws through its pass gate, so the macro writes a cell of a given write
    margin less easily than an ideal bitline at 0 V does. The sweep runs past
    vdd so that a cell the driver cannot write at the supply still gives its
    edge, below zero.
    """
    lines = cell_deck("screen write-driver bench", header, netlist, width_um, "0", bitline=None)
    commands = ["set wr_singlescale", "set wr_vecnames",
                f"dc vwwl 0 {vdd + DRIVER_OVERDRIVE_V:.6f} {STEP_V:.6f}",
                f"wrdata driver.dat v(wwl) v(wbl) {Q} {QB}"]
    return "\n".join(lines + decks.control(commands))


# ---------------------------------------------------------------------------
# Sweep results
# ---------------------------------------------------------------------------

def trip_or_none(bitline, low_side, high_side):
    """Bitline level of the flip, V, or None for a cell that holds to the sweep's end."""
    bitline, low_side, high_side = (np.asarray(values, dtype=float)
                                    for values in (bitline, low_side, high_side))
    if not (bitline.shape == low_side.shape == high_side.shape) or bitline.size == 0:
        raise MarginError("write sweep: columns differ in length")
    check_write_start(low_side, high_side, bitline[0], "write sweep")
    if not np.any(low_side - high_side <= 0):
        return None
    return write_trip(bitline, low_side, high_side)


def read_write(path, bitline, written_low):
    sweep = load_sweep(path, [f"v({bitline})", Q, QB])
    low, high = (Q, QB) if written_low == "q" else (QB, Q)
    return trip_or_none(sweep[f"v({bitline})"], sweep[low], sweep[high])


def read_wordline(path, vdd):
    """Write-wordline level at which Q flips low, V."""
    sweep = load_sweep(path, ["v(wwl)", Q, QB])
    # write_trip wants a falling axis, so the rising wordline goes in negated
    return -write_trip(-sweep["v(wwl)"], sweep[Q], sweep[QB], vdd=vdd)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def margin_mv(folder, header, netlist, vdd, width_um):
    """Write margin with the test device, mV, minus infinity past the sweep's floor."""
    folder = Path(folder)
    spice.run(margin_deck(header, netlist, vdd, width_um), folder)
    trips = [read_write(folder / "write0.dat", "wbl", "q"),
             read_write(folder / "write1.dat", "wblb", "qb")]
    if None in trips:
        return -math.inf
    return float(1e3 * min(trips))


def bisect(function, low, high, target, steps):
    """Point of [low, high] where a monotonic function comes nearest target, and its value.

    The interval is halved exactly steps times. Raises when target lies
    outside the values at the two ends.
    """
    values = {low: function(low), high: function(high)}
    bottom, top = sorted((values[low], values[high]))
    if not bottom <= target <= top:
        raise ScreenError(f"target {target} outside {bottom:.6g} to {top:.6g} "
                          f"on [{low:.6g}, {high:.6g}]")
    rising = values[high] > values[low]

    for _ in range(steps):
        middle = 0.5 * (low + high)
        values[middle] = function(middle)
        if (values[middle] < target) == rising:
            low = middle
        else:
            high = middle

    nearest = min(values, key=lambda point: abs(values[point] - target))
    return nearest, values[nearest]


def boundary_width(folder, header, netlist, vdd, target_mv):
    """Test-device width, um, that sets the write margin to target_mv, and that margin."""
    folder = Path(folder)
    runs = itertools.count()

    # the width is rounded as the deck prints it, so the returned width is the one simulated
    def margin_at(log_width):
        width = float(f"{math.exp(log_width):.6g}")
        return margin_mv(folder / f"margin_{next(runs):02d}", header, netlist, vdd, width)

    log_width, margin = bisect(margin_at, math.log(WIDTH_MIN_UM), math.log(WIDTH_MAX_UM),
                               target_mv, WIDTH_STEPS)
    if not abs(margin - target_mv) <= TOLERANCE_MV:
        raise ScreenError(f"write margin {margin:.2f} mV after {WIDTH_STEPS} halvings, "
                          f"not within {TOLERANCE_MV} mV of {target_mv} mV")
    return float(f"{math.exp(log_width):.6g}"), margin


def write_check(folder, header, netlist, vdd, dv_mv, width_um):
    """(written, write-0 trip in mV or None) with the write wordline at vdd - dV.

    The cell is written when Q flips with WBL at or above 0 V.
    """
    folder = Path(folder)
    spice.run(write_deck(header, netlist, vdd, vdd - 1e-3 * dv_mv, width_um), folder)
    trip = read_write(folder / "write0.dat", "wbl", "q")
    if trip is None:
        return False, None
    return bool(trip >= 0.0), float(1e3 * trip)


def wordline_edge(folder, header, netlist, vdd, width_um):
    """Largest underdrive dV, mV, at which the cell is still written from WBL at 0 V.

    Q stays high at WBL = 0 V up to the same wordline level in a write-0
    sweep as in this sweep, so the edge is the supply less the wordline
    level at which Q flips here.
    """
    folder = Path(folder)
    spice.run(wordline_deck(header, netlist, vdd, width_um), folder)
    return float(1e3 * (vdd - read_wordline(folder / "wordline.dat", vdd)))


def driver_edge(folder, header, netlist, vdd, width_um):
    """Largest underdrive dV, mV, at which the column's write driver still writes
    the cell, below zero where the driver needs the wordline above vdd, and
    WBL's level at the last point before the flip, mV.
    """
    folder = Path(folder)
    spice.run(driver_deck(header, netlist, vdd, width_um), folder)
    sweep = load_sweep(folder / "driver.dat", ["v(wwl)", "v(wbl)", Q, QB])
    flip = -write_trip(-sweep["v(wwl)"], sweep[Q], sweep[QB], vdd=vdd)
    before = sweep["v(wwl)"] < flip
    return float(1e3 * (vdd - flip)), float(1e3 * sweep["v(wbl)"][before][-1])
