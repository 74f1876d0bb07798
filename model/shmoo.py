# ---------------------------------------------------------------------------
# shmoo.py  -  model pass region over supply and temperature
# ---------------------------------------------------------------------------
"""Run as `python3 -m model.shmoo` from the project root (make shmoo).

The model's block benches run through `signoff sim` at every point of the
grid, and the full model command, with its full-core deck on the extracted
column, at the four corners of the ss plane.
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from model import equations

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model"
SOURCE = ROOT / "signoff" / "novatestsram.toml"
CONFIG = OUT / "shmoo.toml"
PLOT = ROOT / "doc" / "shmoo.png"
CELLS = ('["bitcell", "rbl_precharge", "sense_latch", "write_driver", "row_decoder",\n'
         '           "wl_driver", "input_latch", "test_mux", "clock_gen", "column"]')

# process, and the signoff corner that brings it with its res, cap and hbt sections
PROCESSES = [("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"), ("sf", "sf_cold"),
             ("fs", "fs_hot")]
SUPPLIES = [1.0, 1.1, 1.2, 1.3, 1.4]
TEMPERATURES = [-40, 0, 40, 85, 125]
CHECKED_PROCESS = "ss"
CHECKED_SUPPLIES = [1.0, 1.4]
CHECKED_TEMPERATURES = [-40, 125]
JOBS = 3
LARGEST_PLOT = 150_000


class ShmooError(Exception):
    """A grid or check run that left no figures."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def configuration():
    """The macro's configuration with its benches replaced by the model's two."""
    text = SOURCE.read_text()
    tables = re.split(r"(?m)^(?=\[)", text)
    kept = [table for table in tables
            if not table.startswith(("[[bench]]", "[[fault]]"))]
    benches = f'''
[[bench]]
name    = "model"
cell    = {CELLS}
command = "python3 -m model.bench"

[[bench]]
name    = "model_blocks"
cell    = {CELLS}
command = "python3 -m model.bench --blocks"
'''
    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("".join(kept).rstrip() + "\n" + benches)


def simulate(bench, corners, supplies, temperatures, folder, jobs, reuse=False):
    expected = len(corners) * len(supplies) * len(temperatures)
    if reuse:
        return collect(folder, bench, expected, "(runs reused)")
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench,
               "--corner", ",".join(corners),
               "--at", "vdd=" + ",".join(f"{value:g}" for value in supplies),
               "--at", "temp=" + ",".join(f"{value:g}" for value in temperatures),
               "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout)
    return collect(folder, bench, expected, done.stdout)


def collect(folder, bench, expected, output):
    """Figures of every run, keyed by (process, supply, temperature)."""
    points = {}
    for path in sorted((folder / "spec" / bench).glob("*/model/figures.json")):
        record = json.loads(path.read_text())
        point = record["point"]
        key = (point["signoff_process"], round(float(point["signoff_vdd"]), 3),
               round(float(point["signoff_temp"]), 1))
        points[key] = record["figures"]
    if len(points) != expected:
        raise ShmooError(f"{bench}: figures of {len(points)} points of {expected}; "
                         f"signoff said:\n{output[-2000:]}")
    return points


# ---------------------------------------------------------------------------
# Pass region
# ---------------------------------------------------------------------------

def judge(figures):
    """(access s, read of 1 holds, passes) from one point's printed parameters."""
    parameters = equations.from_figures(figures)
    access = equations.access_time(parameters)
    holds = equations.read_one_holds(parameters)
    return access, holds, access <= equations.ACCESS_LIMIT and holds


def draw(grid, checked, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(1, len(PROCESSES), figsize=(11, 2.9), sharey=True)
    for axis, (process, _) in zip(axes, PROCESSES):
        for column, temperature in enumerate(TEMPERATURES):
            for row, supply in enumerate(SUPPLIES):
                access, holds, passed = judge(grid[(process, supply, float(temperature))])
                colour = "#9fd89f" if passed else ("#f0a0a0" if holds else "#f5c87a")
                axis.add_patch(Rectangle((column - 0.5, row - 0.5), 1, 1, facecolor=colour,
                                         edgecolor="white"))
                axis.text(column, row, f"{access * 1e9:.2f}", ha="center", va="center",
                          fontsize=7)
                if (process, supply, float(temperature)) in checked:
                    axis.add_patch(Rectangle((column - 0.45, row - 0.45), 0.9, 0.9,
                                             fill=False, edgecolor="black", linewidth=1.2))
        axis.set_xlim(-0.5, len(TEMPERATURES) - 0.5)
        axis.set_ylim(-0.5, len(SUPPLIES) - 0.5)
        axis.set_xticks(range(len(TEMPERATURES)), [f"{value:g}" for value in TEMPERATURES],
                        fontsize=7)
        axis.set_yticks(range(len(SUPPLIES)), [f"{value:.1f}" for value in SUPPLIES], fontsize=7)
        axis.set_title(process, fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=7)
    axes[0].set_ylabel("VDD (V)", fontsize=7)
    figure.suptitle("Model read access in ns. Green passes (at most 5.0 ns, and a read of 1 "
                    "held over 50 ns of CLK high), red misses the access, orange loses the "
                    "read of 1. Boxed points are checked on transistors.", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PLOT:
        raise ShmooError(f"{path} is {path.stat().st_size} bytes")


def check_table(grid, checks):
    lines = ["| Process | VDD (V) | Temp (C) | Model, grid (ns) | Model, check run (ns) "
             "| Transistors (ns) | Error (%) |",
             "|---|---|---|---|---|---|---|"]
    rows = []
    for key in sorted(checks):
        process, supply, temperature = key
        figures = checks[key]
        for name in ("model_access_ns", "sim_access_ns", "access_error_pct"):
            if name not in figures:
                raise ShmooError(f"check run at {key} printed no {name}")
        model = judge(grid[key])[0] * 1e9
        simulated = figures["sim_access_ns"]
        error = equations.error_pct(model, simulated)
        rows.append((process, supply, temperature, model, figures["model_access_ns"],
                     simulated, error))
        lines.append(f"| {process} | {supply:.1f} | {temperature:g} | {model:.3f} | "
                     f"{figures['model_access_ns']:.3f} | {simulated:.3f} | {error:.1f} |")
    return "\n".join(lines) + "\n", rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shmoo of the read-access model.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff runs at a time")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs already in build/model")
    options = parser.parse_args(argv)

    try:
        configuration()
        grid = simulate("model_blocks", [corner for _, corner in PROCESSES], SUPPLIES,
                        TEMPERATURES, OUT / "shmoo_grid", options.jobs, options.reuse)
        checked_corner = dict(PROCESSES)[CHECKED_PROCESS]
        # each full run starts two ngspice processes of its own
        checks = simulate("model", [checked_corner], CHECKED_SUPPLIES, CHECKED_TEMPERATURES,
                          OUT / "shmoo_check", 1, options.reuse)
        draw(grid, set(checks), PLOT)
        table, _ = check_table(grid, checks)
    except (ShmooError, equations.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model.shmoo: {error}", file=sys.stderr)
        return 1

    (OUT / "shmoo_check.md").write_text(table)
    print(table, end="")
    print(f"plot: {PLOT.relative_to(ROOT)}, table: {(OUT / 'shmoo_check.md').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
