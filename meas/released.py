# ---------------------------------------------------------------------------
# released.py  -  standby current with the write bitlines released
# ---------------------------------------------------------------------------
"""Reruns a standby run of the whole core with every write-bitline pull-up
off, long enough for the released lines to settle, and prints the supply
currents and each line's slope in the closing window.

Usage: python3 -m meas.released RUN_FOLDER OUT_FOLDER [STOP_US] [START_V]

RUN_FOLDER is a standby run of `signoff sim` (run.sp and cells.spice, the
column extracted). The release is ideal: the four pull-up gates of each
write driver are tied to VDD in a copy of the extracted column.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

COLUMNS = 16
BITS = 256
LINES = ("wbl", "wblb")
WINDOW_FRACTION = 0.05
LINE_CAPACITANCE = 25e-15     # 17.8 fF of extracted wiring and under 7 fF of junctions
SLOPE_SHARE = 0.01


# ---------------------------------------------------------------------------
# Copy of the run
# ---------------------------------------------------------------------------

def release_pull_ups(cells):
    """Tie to VDD the gate of every PMOS between VDD and a write bitline."""
    out, inside, released = [], False, 0
    for line in cells.splitlines():
        if line.lower().startswith(".subckt column "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        fields = line.split()
        if inside and len(fields) > 5 and fields[5] == "sg13_lv_pmos":
            drain, gate, source = fields[1], fields[2], fields[3]
            if {drain, source} & set(LINES) and {drain, source} & {"VDD"}:
                fields[2] = "VDD"
                line = " ".join(fields)
                released += 1
        out.append(line)
    if released != 4:
        raise SystemExit(f"released.py: found {released} write-bitline pull-ups in the column, expected 4")
    return "\n".join(out) + "\n"


def long_deck(deck, stop_us, start_v):
    nodes = [f"xdut.xarray.xcolumn{column}.{line}" for column in range(COLUMNS) for line in LINES]
    tran = re.compile(r"^\.tran .*$", re.MULTILINE)
    if not tran.search(deck):
        raise SystemExit("released.py: no .tran line in the deck")
    deck = tran.sub(f".tran 0.1n {stop_us}u 0 100n", deck)

    ic = "\n".join(f".ic v({node})={start_v}" for node in nodes)
    vectors = "i(vdd) i(vdda) i(vvwl) " + " ".join(f"v({node})" for node in nodes)
    control = (f"{ic}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"save {vectors}\nrun\nrusage totiter traniter tranpoints\n"
               f"wrdata released_waves.txt {vectors}\n.endc\n.end\n")
    head, _, _ = deck.partition(".control")
    return head + control


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def report(path):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    column = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = column["time"]
    window = time >= time[-1] * (1 - WINDOW_FRACTION)
    span = time[window][-1] - time[window][0]

    def mean(name):
        return -np.trapezoid(column[name][window], time[window]) / span

    periphery, array, wordline = mean("i(vdd)"), mean("i(vdda)"), mean("i(vvwl)")
    total = periphery + array + wordline
    print(f"window {1e6 * time[window][0]:.2f} to {1e6 * time[-1]:.2f} us")
    print(f"idd_na={1e9 * total:.1f} idd_periphery_na={1e9 * periphery:.1f} "
          f"idd_array_na={1e9 * array:.1f} idd_vwl_na={1e9 * wordline:.1f} "
          f"leakage_per_bit_na={1e9 * total / BITS:.3f}")

    worst = 0.0
    for name in sorted(name for name in column if name.startswith("v(")):
        level = column[name][window]
        slope = np.polyfit(time[window], level, 1)[0]
        charge = LINE_CAPACITANCE * slope
        worst = max(worst, abs(charge))
        print(f"{name[2:-1]:28s} level {1e3 * level[-1]:7.1f} mV  slope {slope:9.4f} uV/us  "
              f"C dV/dt {1e15 * charge:8.3f} fA")
    share = 32 * worst / total
    print(f"largest C dV/dt of 32 lines, all taken at the worst: {100 * share:.3f} % of idd "
          f"({'under' if share < SLOPE_SHARE else 'NOT under'} {100 * SLOPE_SHARE:g} %)")


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    stop_us = float(sys.argv[3]) if len(sys.argv) > 3 else 100.0
    start_v = sys.argv[4] if len(sys.argv) > 4 else "{vdd}"
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(release_pull_ups((run / "cells.spice").read_text()))
    (out / "run.sp").write_text(long_deck((run / "run.sp").read_text(), stop_us, start_v))
    init = run.parent.parent.parent / "spice" / ".spiceinit"
    shutil.copy(init, out / ".spiceinit")
    with open(out / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0 or not (out / "released_waves.txt").exists():
        raise SystemExit(f"released.py: ngspice failed, see {out / 'run.log'}")
    report(out / "released_waves.txt")


if __name__ == "__main__":
    main()
