# ---------------------------------------------------------------------------
# screen_bench.py  -  write margin against the write-wordline level
# ---------------------------------------------------------------------------
"""Run as `python3 -m model.screen_bench` from the project root, with
signoff's SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set."""

import resource
import sys
from pathlib import Path

import numpy as np

from meas.cost import CostError, run_figures
from meas.margins import MarginError, check_write_start, load_sweep, write_trip
from model import screen, spice
from model.decks import continued, control, opening
from model.screen import ScreenError
from model.spice import SimulationError

# Wordline underdrives of the sweep, V. The window edges sit where the
# nominal margin has fallen by 100 and 200 mV, near 0.10 and 0.21 V at tt
# and 1.08 V.
UNDERDRIVES = [0.025 * step for step in range(13)]
BITLINE_STEP = 2e-3
Q = "v(xzero.q)"
QB = "v(xzero.qb)"
Q_ONE = "v(xone.q)"
QB_ONE = "v(xone.qb)"

# Write driver sweep. The cell's Q is held at Q_FRACTION of vdd because the
# pass gate's current into the driver, and so WBL, depends on it. In the
# cell-level screen bench at 1.08 V, Q stood at 0.68 to 0.75 vdd (100 mV
# cell) and 0.64 to 0.71 vdd (200 mV cell) at tt, ss_cold and ff_hot just
# before it flipped through the driver. The wordline runs from 150 mV above
# vdd, below the grid's lowest catch (-144 mV at ff, 1.4 V and 125 C), to
# 300 mV below it.
Q_FRACTION = 0.7
DRIVER_UNDERDRIVES = (-0.15, 0.30)
DRIVER_STEP = 5e-3
DRIVER_FILE = "driver.dat"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def sweep_file(kind, index):
    return f"{kind}_{index:02d}.dat"


def trip_deck(header, netlist, vdd, underdrives):
    """Write-0 and write-1 sweeps of two nominal cells at each wordline level.

    Cell xzero holds 1 and is written 0 from WBL, cell xone holds 0 and is
    written 1 from WBLB. Every dc analysis starts from the nodesets, so each
    sweep starts from its cell's held state whatever the last one left.
    """
    lines = opening("model write-trip bench", header, netlist)
    lines += ["vdd    vdd    0 {vdd}", "vwwl   wwl    0 {vdd}", "vrbl   rbl    0 {vdd}",
              "vwbl   wbl    0 {vdd}", "vwblb  wblb   0 {vdd}", "",
              "xzero  wwl 0 wbl vdd  rbl vdd 0 bitcell",
              "xone   wwl 0 vdd wblb rbl vdd 0 bitcell", ""]
    lines += continued(".nodeset", ["v(xzero.q)={vdd}", "v(xzero.qb)=0",
                                    "v(xone.q)=0", "v(xone.qb)={vdd}"])
    commands = ["set wr_singlescale", "set wr_vecnames"]
    sweep = f"{vdd:.6f} 0 {-BITLINE_STEP:g}"
    for index, underdrive in enumerate(underdrives):
        commands += [f"alter vwwl dc = {vdd - underdrive:.6f}",
                     f"dc vwbl {sweep}",
                     f"wrdata {sweep_file('write0', index)} v(wbl) {Q} {QB}",
                     f"dc vwblb {sweep}",
                     f"wrdata {sweep_file('write1', index)} v(wblb) {Q_ONE} {QB_ONE}"]
    lines += control(commands)
    return "\n".join(lines)


def driver_deck(header, netlist, vdd):
    """WBL through the column's write driver, the cell's Q held, wordline swept down."""
    lines = opening("model write-driver bench", header, netlist)
    lines += ["vdd    vdd    0 {vdd}", "vwwl   wwl    0 {vdd}",
              f"vq     xcell.q 0 {Q_FRACTION * vdd:.6f}", "",
              "xcell  wwl 0 wbl wblb vdd vdd 0 bitcell", "",
              "* D at 0, WCLK and PU_N high: WBL pulled low, WBLB held at vdd",
              "xwrite wbl wblb 0 vdd vdd vdd 0 write_driver", ""]
    lowest, highest = DRIVER_UNDERDRIVES
    commands = ["set wr_singlescale", "set wr_vecnames",
                f"dc vwwl {vdd - lowest:.6f} {vdd - highest:.6f} {-DRIVER_STEP:g}",
                f"wrdata {DRIVER_FILE} v(wwl) v(wbl)"]
    lines += control(commands)
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Trips
# ---------------------------------------------------------------------------

def trip_or_none(bitline, low_side, high_side):
    """Write trip, V, or None where the written node never crosses the other.

    A sweep that flips but ends outside the written state still fails."""
    if not (low_side - high_side <= 0).any():
        check_write_start(low_side, high_side, bitline[0], "write sweep")
        return None
    return write_trip(bitline, low_side, high_side)


def trips(folder, underdrives):
    """(write-0 trip, write-1 trip) at each underdrive, V, None where not written."""
    found = []
    for index, _ in enumerate(underdrives):
        zero = load_sweep(folder / sweep_file("write0", index), ["v(wbl)", Q, QB])
        one = load_sweep(folder / sweep_file("write1", index), ["v(wblb)", Q_ONE, QB_ONE])
        found.append((trip_or_none(zero["v(wbl)"], zero[Q], zero[QB]),
                      trip_or_none(one["v(wblb)"], one[QB_ONE], one[Q_ONE])))
    return found


def driven_bitline(path, vdd):
    """(underdrives, WBL levels) of the write-driver sweep, V."""
    sweep = load_sweep(path, ["v(wwl)", "v(wbl)"])
    underdrives = vdd - sweep["v(wwl)"]
    lowest, highest = DRIVER_UNDERDRIVES
    tolerance = DRIVER_STEP / 2
    if not (abs(underdrives[0] - lowest) < tolerance
            and abs(underdrives[-1] - highest) < tolerance):
        raise ScreenError(f"{path}: wordline runs from dV {underdrives[0]:.4f} to "
                          f"{underdrives[-1]:.4f} V, not {lowest:g} to {highest:g} V")
    return underdrives, sweep["v(wbl)"]


def written_margins(underdrives, found):
    """Underdrives and margins, the lower trip, of the points where both writes flip.

    The points stop at the first underdrive that leaves either write undone."""
    kept, margins = [], []
    for underdrive, (zero, one) in zip(underdrives, found):
        if zero is None or one is None:
            break
        kept.append(underdrive)
        margins.append(min(zero, one))
    return kept, margins


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(underdrives, found, driven):
    """Printed figures of one point, in their printed units.

    driven is the write-driver sweep's (underdrives, WBL levels). The fits
    are printed where at least screen.LEAST_POINTS underdrives write, and
    both windows where the nominal margin exceeds the specified one."""
    zero, one = found[0]
    if zero is None or one is None:
        raise ScreenError("the nominal cell is not written at dV = 0")
    printed = {"write0_trip_mv": zero * 1e3, "write1_trip_mv": one * 1e3,
               "write_margin_mv": min(zero, one) * 1e3}
    bitline, bitline_residuals = screen.fit_bitline(*driven)
    printed.update(screen.bitline_to_figures(bitline))
    printed["bitline_fit_worst_mv"] = float(np.max(np.abs(bitline_residuals))) * 1e3

    kept, margins = written_margins(underdrives, found)
    printed.update(fit_points=len(kept), fit_top_mv=kept[-1] * 1e3)
    if len(kept) < screen.LEAST_POINTS:
        return printed

    curve, residuals = screen.fit(kept, margins)
    printed.update(screen.to_figures(curve))
    printed.update(fit_rms_mv=float(np.sqrt(np.mean(residuals ** 2))) * 1e3,
                   fit_worst_mv=float(np.max(np.abs(residuals))) * 1e3)
    edges = screen.window(curve)
    if edges is not None:
        catch, overkill = edges
        printed.update(dv_catch_mv=catch * 1e3, dv_overkill_mv=overkill * 1e3,
                       window_mv=(overkill - catch) * 1e3)
        catch, overkill = screen.driver_window(curve, bitline)
        lowest, highest = DRIVER_UNDERDRIVES
        if not lowest <= catch <= overkill <= highest:
            raise ScreenError(f"driver edges {catch * 1e3:.1f} and {overkill * 1e3:.1f} mV "
                              f"outside the driver sweep, {lowest:g} to {highest:g} V")
        printed.update(dv_catch_driver_mv=catch * 1e3, dv_overkill_driver_mv=overkill * 1e3,
                       window_driver_mv=(overkill - catch) * 1e3)
    return printed


def environment():
    folder, header, netlist, vdd = spice.signoff_environment()
    return folder / "screen", header, netlist, vdd


def main():
    try:
        folder, header, netlist, vdd = environment()
        logs = [spice.run(trip_deck(header, netlist, vdd, UNDERDRIVES), folder),
                spice.run(driver_deck(header, netlist, vdd), folder / "driver")]
        printed = figures(UNDERDRIVES, trips(folder, UNDERDRIVES),
                          driven_bitline(folder / "driver" / DRIVER_FILE, vdd))
        costs = [run_figures(log) for log in logs]
        if any(cost is None or cost[1] is None for cost in costs):
            raise SimulationError("a run log has no iteration count")
        printed.update(iterations=sum(cost[1] for cost in costs),
                       analysis_s=sum(cost[0] for cost in costs))
    except (SimulationError, MarginError, ScreenError, CostError, OSError) as error:
        print(f"model.screen_bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    printed["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in printed.items():
        print(f"{name} = {value:.5g}")
    spice.write_point(folder, printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
