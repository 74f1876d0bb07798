# ---------------------------------------------------------------------------
# shmoo.py  -  model pass region over supply and temperature
# ---------------------------------------------------------------------------
"""Run as `python3 -m model.shmoo` from the project root (make shmoo).

The model's block benches run through `signoff sim` at every point of the
grid, and the access bench of the macro's configuration on the transistor
core at six points beside the model's edge.
"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from meas import sequences
from model import equations

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "shmoo"
SOURCE = ROOT / "signoff" / "novatestsram.toml"
PLOT = ROOT / "doc" / "shmoo.png"
CELLS = ('["bitcell", "rbl_precharge", "sense_latch", "write_driver", "row_decoder",\n'
         '           "wl_driver", "input_latch", "test_mux", "clock_gen", "column"]')

# process, and the signoff corner that brings it with its res, cap and hbt sections
PROCESSES = [("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"), ("sf", "sf_cold"),
             ("fs", "fs_hot")]

# The model's edge lies between 0.65 V (ff, 40 C and above, below the grid)
# and 0.85 V (ss, -40 C), so the supply steps by 50 mV up to 0.9 V and
# coarsely above. At 0.6 V the block runs fail on the simulator (a singular
# matrix, a wordline that never reaches 90 %), so the axis starts at 0.65 V.
# 225 block runs take about 51 CPU minutes (27 minutes at 2 at a time) and
# the six access runs about 9.
SUPPLIES = [0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 1.0, 1.2, 1.4]
TEMPERATURES = [-40, 0, 40, 85, 125]

# Access runs at -40 C, where each edge is highest: the points just outside
# and just inside the model's edge, and one step above, where the transistors
# pass, because the model errs fast.
CHECKS = {"ss": ([0.8, 0.85, 0.9], [-40]), "ff": ([0.65, 0.7, 0.75], [-40])}
JOBS = 2
LARGEST_PLOT = 150_000


class ShmooError(Exception):
    """A grid or check run that left no figures."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def bench_configuration(path, benches):
    """The macro's configuration written to path, its benches and faults replaced by
    benches (TOML text)."""
    tables = re.split(r"(?m)^(?=\[)", SOURCE.read_text())
    kept = [table for table in tables if not table.startswith(("[[bench]]", "[[fault]]"))]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(kept).rstrip() + "\n" + benches)
    return path


def configuration(folder):
    """The macro's configuration with the model's block bench in place of its benches."""
    return bench_configuration(folder / "shmoo.toml", f"""
[[bench]]
name    = "model_blocks"
cell    = {CELLS}
command = "python3 -m model.bench --blocks"
""")


def sweep(config, bench, corners, supplies, temperatures, folder, jobs):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench,
               "--corner", ",".join(corners),
               "--at", "vdd=" + ",".join(f"{value:g}" for value in supplies),
               "--at", "temp=" + ",".join(f"{value:g}" for value in temperatures),
               "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout)
    return done.stdout


def point_key(process, supply, temperature):
    return process, round(float(supply), 3), round(float(temperature), 1)


def collect(folder, bench, keys, output):
    """Figures of the runs at keys, each (process, supply, temperature).

    A run whose read bench ended before Q settled is kept as None, a read
    that did not complete, and counts as failing. Any other failed run stops
    the shmoo."""
    points = {}
    for path in sorted((folder / "spec" / bench).glob("*/model/figures.json")):
        record = json.loads(path.read_text())
        point = record["point"]
        key = point_key(point["signoff_process"], point["signoff_vdd"], point["signoff_temp"])
        if key in keys:
            points[key] = record["figures"]
    processes = {corner: process for process, corner in PROCESSES}
    for key, result in parse_results(output, bench, processes).items():
        if key in keys and key not in points and isinstance(result, str) and NO_READ in result:
            points[key] = None
    missing = sorted(set(keys) - set(points))
    if missing:
        raise ShmooError(f"{bench}: no result at {len(missing)} of {len(keys)} points, "
                         f"first {missing[0]}; signoff said:\n{output[-2000:]}")
    return points


# the read bench's message when Q has not settled by the end of its window
NO_READ = "not settled to 0 V"
RESULT_LINE = re.compile(r"^(\S+) (\S+) temp=(\S+) vdd=(\S+): (.*)$")
FIGURE_ITEM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def parse_results(output, bench, processes):
    """Figures from signoff's result lines, keyed by (process, supply, temperature).

    processes maps each signoff corner to its process. A run that failed
    prints a message in place of its figures, which is kept as a string."""
    points = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        corner, temperature, supply, text = match.group(2, 3, 4, 5)
        if corner not in processes:
            raise ShmooError(f"result of an unknown corner: {line.strip()}")
        key = point_key(processes[corner], supply, temperature)
        points[key] = result_figures(text, ShmooError)
    return points


def result_figures(text, error):
    """Figures of one result line's text, or the text itself for a failed run."""
    items = [FIGURE_ITEM.match(item) for item in text.split(", ")]
    if not all(items):
        return text
    figures = {}
    for item in items:
        name, value = item.groups()
        try:
            figures[name] = float(value)
        except ValueError as exception:
            raise error(f"{name} is not a number: {value!r}") from exception
    return figures


def check_points():
    return [point_key(process, supply, temperature)
            for process, (supplies, temperatures) in CHECKS.items()
            for supply in supplies for temperature in temperatures]


def grid_runs(folder, jobs, reuse):
    config = configuration(folder)
    runs = folder / "grid"
    keys = [point_key(process, supply, temperature) for process, _ in PROCESSES
            for supply in SUPPLIES for temperature in TEMPERATURES]
    if reuse:
        output = (folder / f"{runs.name}.log").read_text()
    else:
        output = sweep(config, "model_blocks", [corner for _, corner in PROCESSES], SUPPLIES,
                       TEMPERATURES, runs, jobs)
    return collect(runs, "model_blocks", keys, output)


def check_runs(folder, jobs, reuse):
    """Access bench figures at the checked points, from the macro's own configuration."""
    corners = dict(PROCESSES)
    processes = {corner: process for process, corner in PROCESSES}
    checks = {}
    for process, (supplies, temperatures) in CHECKS.items():
        runs = folder / f"check_{process}"
        if reuse:
            output = (folder / f"{runs.name}.log").read_text()
        else:
            output = sweep(SOURCE, "access", [corners[process]], supplies, temperatures, runs,
                           jobs)
        checks.update(parse_results(output, "access", processes))
    missing = [key for key in check_points() if key not in checks]
    if missing:
        raise ShmooError(f"access: no result line for {missing}")
    return checks


# ---------------------------------------------------------------------------
# Pass region
# ---------------------------------------------------------------------------

def judge(figures):
    """(access s, read of 1 holds, passes) from one point's printed parameters.

    A read that did not complete gives (None, None, False)."""
    if figures is None:
        return None, None, False
    parameters = equations.from_figures(figures)
    access = equations.access_time(parameters)
    holds = equations.read_one_holds(parameters)
    return access, holds, access <= equations.ACCESS_LIMIT and holds


def transistor_judge(figures):
    """(clock to Q s or None, bits right, passes) from one access run's figures.

    A run that printed a message in place of figures fails."""
    reads = len(sequences.access().expected_reads()) * sequences.BITS
    if isinstance(figures, str):
        return None, 0, False
    for name in ("clk_to_q_ns", "bits_right"):
        if name not in figures:
            raise ShmooError(f"access run printed no {name}")
    access = figures["clk_to_q_ns"] * 1e-9
    right = int(figures["bits_right"])
    if not (math.isfinite(access) and access > 0) or not 0 <= right <= reads:
        raise ShmooError(f"access run figures out of range: {figures}")
    return access, right, access <= equations.ACCESS_LIMIT and right == reads


def edge(passed, supplies):
    """Lowest supply from which every supply up to the top passes, or None.

    passed maps each supply to its verdict."""
    lowest = None
    for supply in sorted(supplies, reverse=True):
        if not passed[supply]:
            break
        lowest = supply
    return lowest


def edges(grid):
    """(process, temperature, lowest passing supply, highest failing supply)."""
    rows = []
    for process, _ in PROCESSES:
        for temperature in TEMPERATURES:
            passed = {supply: judge(grid[point_key(process, supply, temperature)])[2]
                      for supply in SUPPLIES}
            lowest = edge(passed, SUPPLIES)
            failing = [supply for supply in SUPPLIES if not passed[supply]]
            rows.append((process, temperature, lowest, max(failing) if failing else None))
    return rows


def draw(grid, checked, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(1, len(PROCESSES), figsize=(11, 4.4), sharey=True)
    for axis, (process, _) in zip(axes, PROCESSES):
        for column, temperature in enumerate(TEMPERATURES):
            for row, supply in enumerate(SUPPLIES):
                key = point_key(process, supply, temperature)
                access, holds, passed = judge(grid[key])
                if access is None:
                    colour, label = "#b8b8b8", "none"
                else:
                    colour = "#9fd89f" if passed else ("#f0a0a0" if holds else "#f5c87a")
                    label = f"{access * 1e9:.2f}" if access < 10e-9 else f"{access * 1e9:.1f}"
                axis.add_patch(Rectangle((column - 0.5, row - 0.5), 1, 1, facecolor=colour,
                                         edgecolor="white"))
                axis.text(column, row, label, ha="center", va="center", fontsize=6.5)
                if key in checked:
                    axis.add_patch(Rectangle((column - 0.45, row - 0.45), 0.9, 0.9,
                                             fill=False, edgecolor="black", linewidth=1.2))
        axis.set_xlim(-0.5, len(TEMPERATURES) - 0.5)
        axis.set_ylim(-0.5, len(SUPPLIES) - 0.5)
        axis.set_xticks(range(len(TEMPERATURES)), [f"{value:g}" for value in TEMPERATURES],
                        fontsize=7)
        axis.set_yticks(range(len(SUPPLIES)), [f"{value:.2f}" for value in SUPPLIES],
                        fontsize=7)
        axis.set_title(process, fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=7)
    axes[0].set_ylabel("VDD (V), rows not evenly spaced", fontsize=7)
    figure.suptitle("Model read access in ns. Green passes (at most 5.0 ns, and a read of 1 "
                    "held over 50 ns of CLK high), red misses the access, orange loses the "
                    "read of 1,\ngrey reads no 0 within the 16 ns of the read bench. Boxed "
                    "points are checked with the access bench on the transistor core.",
                    fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PLOT:
        raise ShmooError(f"{path} is {path.stat().st_size} bytes")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def edge_table(grid):
    lines = ["| Process | Temp (C) | Lowest pass (V) | Highest fail (V) |", "|---|---|---|---|"]
    for process, temperature, lowest, failing in edges(grid):
        shown = [f"{value:.2f}" if value is not None else "none" for value in (lowest, failing)]
        lines.append(f"| {process} | {temperature:g} | {shown[0]} | {shown[1]} |")
    return "\n".join(lines) + "\n"


def check_table(grid, checks):
    reads = len(sequences.access().expected_reads()) * sequences.BITS
    lines = ["| Process | VDD (V) | Temp (C) | Model (ns) | Model | Transistors (ns) "
             "| Bits right | Transistors | Error (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for key in check_points():
        process, supply, temperature = key
        model, _, model_passes = judge(grid[key])
        simulated, right, simulated_passes = transistor_judge(checks[key])
        shown = f"{simulated * 1e9:.3f}" if simulated is not None else "no result"
        error = (f"{equations.error_pct(model, simulated):.1f}" if simulated is not None
                 else "-")
        lines.append(f"| {process} | {supply:.2f} | {temperature:g} | {model * 1e9:.3f} | "
                     f"{'pass' if model_passes else 'fail'} | {shown} | {right} of {reads} | "
                     f"{'pass' if simulated_passes else 'fail'} | {error} |")
    return "\n".join(lines) + "\n"


def cpu_minutes(grid):
    return sum(figures["cpu_s"] for figures in grid.values() if figures) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shmoo of the read-access model.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff runs at a time")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs already in the folder")
    parser.add_argument("--no-checks", action="store_true",
                        help="model grid only, without the access runs")
    options = parser.parse_args(argv)
    folder = options.out.resolve()

    try:
        grid = grid_runs(folder, options.jobs, options.reuse)
        checks = {} if options.no_checks else check_runs(folder, options.jobs, options.reuse)
        draw(grid, set(checks), PLOT)
        table = edge_table(grid)
        if checks:
            table += "\n" + check_table(grid, checks)
    except (ShmooError, equations.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model.shmoo: {error}", file=sys.stderr)
        return 1

    (folder / "shmoo.md").write_text(table)
    print(table, end="")
    print(f"grid: {len(grid)} block runs, {cpu_minutes(grid):.1f} CPU minutes")
    print(f"plot: {PLOT.relative_to(ROOT)}, tables: {folder / 'shmoo.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
