# ---------------------------------------------------------------------------
# screen_march.py  -  March C- with the write wordlines underdriven
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.screen_march` from the project root (make screen).

The macro's configuration is copied with one command bench in place of its
benches, and `signoff sim` runs that bench at tt and 1.08 V. The bench finds
the boundary cell at the weak-cell threshold, then runs the March C-
controller on the transistor core twice with VWL at the screen level: on the
healthy core and with the boundary cell in word 5, bit 7.
"""

import argparse
import contextlib
import io
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.generate import TIMING, march_deck
from meas import screen, screen_core, sequences
from meas.core_post import march as march_figures
from meas.margins import MarginError
from meas.waves import WaveError, edges, load_wrdata
from model import spice
from model.shmoo import CELLS, bench_configuration

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "screen"
CORNER = "tt"
SUPPLY = 1.08
MINUTES = 150

# March C- elements as the controller issues them: (name, operations)
ELEMENTS = [("up w0", 16), ("up r0 w1", 32), ("up r1 w0", 32), ("down r0 w1", 32),
            ("down r1 w0", 32), ("down r0", 16)]


class ScreenMarchError(Exception):
    """A run that leaves no verdict."""


# ---------------------------------------------------------------------------
# Inside signoff: the two March runs
# ---------------------------------------------------------------------------

def deck(header, netlist, standard_cells, dv_mv, width_um=None):
    """The March bench at the screen level, with the boundary cell where width_um is given."""
    low = f"{{vdd-{1e-3 * dv_mv:g}}}"
    extra = screen_core.boundary_lines(width_um) if width_um is not None else []
    text = march_deck(sequences.march(),
                      includes=screen_core.core_includes(header, netlist, standard_cells),
                      vwl=[(0.0, low)], extra=extra, accuracy=TIMING)
    return text.replace("$ROOT", str(ROOT))


def operation_at(time_s, waves):
    """March element and operation of the CLK rise before a time, from the run's own CLK."""
    half = 0.5 * waves["clk"].max()
    start = edges(waves["time"], waves["start"], half, rising=True)[0]
    rises = edges(waves["time"], waves["clk"], half, rising=True)
    operations = rises[rises > start]
    number = int(np.searchsorted(operations, time_s)) - 1
    if number < 0:
        raise ScreenMarchError("FAIL rose before the first operation")
    for name, count in ELEMENTS:
        if number < count:
            return name, number
        number -= count
    raise ScreenMarchError(f"FAIL rose after the last operation ({number})")


def run_one(label, text, folder, vdd):
    log = spice.run(text, folder)
    names = [short for short, _ in sequences.saved("march")]
    waves = load_wrdata(folder / "march_waves.txt", names)
    # the bench's own figures, kept out of signoff's figures as comment lines
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        march_figures(waves, sequences.march(), vdd)
    for line in printed.getvalue().splitlines():
        print(f"# {label}: {line}")
    half = vdd / 2
    rises = edges(waves["time"], waves["fail"], half, rising=True)
    result = {"cpu_s": spice.cpu_seconds(log), "fail_ns": None, "element": None}
    if len(rises):
        element, number = operation_at(rises[0], waves)
        result.update(fail_ns=1e9 * rises[0], element=element, operation=number)
    return result


def bench():
    folder, header, netlist, vdd = screen_core.environment()
    width, margin = screen.boundary_width(folder / "search", header, netlist, vdd, screen.WEAK_MV)
    print(f"weak_width_um = {width:.4g}")
    print(f"weak_margin_mv = {margin:.4g}")
    print(f"screen_dv_mv = {screen.SCREEN_DV_MV:g}")
    standard_cells = spice.kit_file(spice.STANDARD_CELLS)
    runs = {"healthy": deck(header, netlist, standard_cells, screen.SCREEN_DV_MV),
            "weak": deck(header, netlist, standard_cells, screen.SCREEN_DV_MV, width)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(run_one, label, text, folder / label, vdd)
                   for label, text in runs.items()}
        results = {label: future.result() for label, future in futures.items()}
    for label, result in results.items():
        print(f"{label}_failed = {int(result['fail_ns'] is not None)}")
        print(f"{label}_cpu_s = {result['cpu_s']:.4g}")
        if result["fail_ns"] is not None:
            print(f"{label}_fail_ns = {result['fail_ns']:.6g}")
            print(f"# {label}: FAIL rose at {result['fail_ns']:.2f} ns, "
                  f"operation {result['operation']} of element {result['element']}")
    return 0


# ---------------------------------------------------------------------------
# Outside: configuration and signoff sim
# ---------------------------------------------------------------------------

def configuration(folder):
    return bench_configuration(folder / "screen.toml", f"""
[[bench]]
name    = "screen_march"
cell    = {CELLS}
command = "python3 -m meas.screen_march --bench"
minutes = {MINUTES}
""")


def main(argv=None):
    parser = argparse.ArgumentParser(description="March C- with the write wordlines underdriven.")
    parser.add_argument("--bench", action="store_true", help="run inside signoff")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    if options.bench:
        try:
            return bench()
        except (screen.ScreenError, MarginError, spice.SimulationError, WaveError,
                screen_core.CoreScreenError, ScreenMarchError, OSError) as error:
            print(f"screen_march: {error}", file=sys.stderr)
            return 1

    config = configuration(options.out)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "screen_march",
               "--corner", CORNER, "--at", f"vdd={SUPPLY:g}",
               "--out", str((options.out / "run").relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (options.out / "screen.log").write_text(done.stdout)
    print(done.stdout)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
