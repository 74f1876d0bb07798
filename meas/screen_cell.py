# ---------------------------------------------------------------------------
# screen_cell.py  -  underdrive screen window of the bit cell
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.screen_cell` from the project root, with signoff's
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set."""

import os
import resource
import sys
from pathlib import Path

from meas import cost
from meas.margins import MarginError
from meas.screen import (PASS_MV, SCREEN_DV_MV, WEAK_MV, ScreenError, boundary_width,
                         driver_edge, wordline_edge, write_check)
from model.spice import SimulationError, signoff_environment

# each window edge is confirmed by write checks this far to either side
EDGE_CHECK_MV = 2.0


def environment():
    folder, header, netlist, vdd = signoff_environment()
    return folder / "screen", header, netlist, vdd


def confirmed_edge(folder, header, netlist, vdd, width_um):
    """Window edge of one boundary cell, checked by a write on either side of it."""
    edge = wordline_edge(folder / "edge", header, netlist, vdd, width_um)
    below, _ = write_check(folder / "edge_below", header, netlist, vdd,
                           edge - EDGE_CHECK_MV, width_um)
    above, _ = write_check(folder / "edge_above", header, netlist, vdd,
                           edge + EDGE_CHECK_MV, width_um)
    if not below or above:
        raise ScreenError(f"{folder.name}: write checks at {edge:.1f} -/+ {EDGE_CHECK_MV} mV "
                          f"give written {int(below)}/{int(above)}, expected 1/0")
    return edge


def run_cost(folder):
    """Analysis seconds and Newton iterations summed over every run log under folder."""
    seconds, iterations = 0.0, 0
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise ScreenError(f"no run logs under {folder}")
    for path in logs:
        figures = cost.run_figures(path.read_text(errors="replace"))
        if figures is None or figures[1] is None:
            raise ScreenError(f"{path}: no run cost")
        seconds += figures[0]
        iterations += figures[1]
    return seconds, iterations


def measure(folder, header, netlist, vdd):
    printed = {}

    # Boundary cells
    pass_width, pass_margin = boundary_width(folder / "pass", header, netlist, vdd, PASS_MV)
    weak_width, weak_margin = boundary_width(folder / "weak", header, netlist, vdd, WEAK_MV)
    printed.update(pass_width_um=pass_width, pass_margin_mv=pass_margin,
                   weak_width_um=weak_width, weak_margin_mv=weak_margin)

    # The cell's own window, write bitline at 0 V
    printed["dv_catch_ideal_mv"] = confirmed_edge(folder / "weak", header, netlist, vdd,
                                                  weak_width)
    printed["dv_overkill_ideal_mv"] = confirmed_edge(folder / "pass", header, netlist, vdd,
                                                     pass_width)

    # The macro's window, through the column's write driver
    for name, width in (("catch", weak_width), ("overkill", pass_width), ("nominal", None)):
        edge, bitline = driver_edge(folder / f"driver_{name}", header, netlist, vdd, width)
        printed[f"dv_{name}_mv"] = edge
        printed[f"wbl_{name}_mv"] = bitline

    # Verdicts at the screen level: written while the cell's edge lies above it
    printed.update(screen_dv_mv=SCREEN_DV_MV,
                   pass_written=int(printed["dv_overkill_mv"] > SCREEN_DV_MV),
                   weak_written=int(printed["dv_catch_mv"] > SCREEN_DV_MV))
    return printed


def main():
    try:
        folder, header, netlist, vdd = environment()
        printed = measure(folder, header, netlist, vdd)
        seconds, iterations = run_cost(folder)
    except (ScreenError, MarginError, SimulationError, cost.CostError, OSError) as error:
        print(f"screen_cell: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    printed.update(analysis_s=seconds, iterations=iterations,
                   cpu_s=usage.ru_utime + usage.ru_stime)
    for name, value in printed.items():
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
