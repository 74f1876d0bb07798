# ---------------------------------------------------------------------------
# screen_window.py  -  screen window over supply and temperature
# ---------------------------------------------------------------------------
"""Run as `python3 -m model.screen_window` from the project root (make screen-window).

The write-trip block bench runs through `signoff sim` at every point of the
shmoo's grid and at the five corners at 1.08 V, and the cell-level screen
bench of the macro's configuration at two of those corners.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from model import screen, shmoo
from model.shmoo import point_key

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "screen_window"
SOURCE = shmoo.SOURCE
LIMITS = ROOT / "signoff" / "novatestsram.limits.toml"
PLOT = ROOT / "doc" / "screen_window.png"
BENCH = "screen_blocks"
CHECK_BENCH = "screen_cell"

# The shmoo's grid with the screen supply added. Its 250 block runs and the
# five corners took about 10 CPU minutes and the two cell-level runs 41 s,
# 6 minutes in all at 2 at a time.
PROCESSES = shmoo.PROCESSES
SCREEN_SUPPLY = 1.08
SUPPLIES = sorted(shmoo.SUPPLIES + [SCREEN_SUPPLY])
TEMPERATURES = shmoo.TEMPERATURES

# cell-level screen runs at the corners' own temperatures
CHECKS = ["ss_cold", "ff_hot"]
JOBS = 2
LARGEST_PLOT = 150_000


class WindowError(Exception):
    """A grid or check run that left no figures."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def configuration(folder):
    """The macro's configuration with its benches replaced by the write-trip block bench."""
    text = SOURCE.read_text()
    tables = re.split(r"(?m)^(?=\[)", text)
    kept = [table for table in tables
            if not table.startswith(("[[bench]]", "[[fault]]"))]
    benches = f"""
[[bench]]
name    = "{BENCH}"
cell    = "bitcell"
command = "python3 -m model.screen_bench"
"""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "screen_window.toml"
    path.write_text("".join(kept).rstrip() + "\n" + benches)
    return path


def corner_table(path=LIMITS):
    """Each signoff corner's (process, supply, temperature)."""
    corners = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        corners[corner["name"]] = (corner["process"], float(corner["vdd"]),
                                   float(corner["temp"]))
    missing = [corner for _, corner in PROCESSES if corner not in corners]
    if missing:
        raise WindowError(f"{path}: no corner {', '.join(missing)}")
    return corners


def sweep(config, bench, corners, folder, jobs, supplies, temperatures=None):
    """One `signoff sim` over corners and supplies, at the corners' own
    temperatures unless temperatures are given. Returns its output."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench,
               "--corner", ",".join(corners),
               "--at", "vdd=" + ",".join(f"{value:g}" for value in supplies)]
    if temperatures is not None:
        command += ["--at", "temp=" + ",".join(f"{value:g}" for value in temperatures)]
    command += ["-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout)
    return done.stdout


def collect(folder, keys, output):
    """Figures of the block runs at keys, each (process, supply, temperature).

    Every point must have left its figures, so any failed run stops the plot."""
    points = {}
    for path in sorted((folder / "spec" / BENCH).glob("*/screen/figures.json")):
        record = json.loads(path.read_text())
        point = record["point"]
        key = point_key(point["signoff_process"], point["signoff_vdd"], point["signoff_temp"])
        if key in keys:
            points[key] = record["figures"]
    missing = sorted(set(keys) - set(points))
    if missing:
        raise WindowError(f"{BENCH}: no figures at {len(missing)} of {len(keys)} points, "
                          f"first {missing[0]}; signoff said:\n{output[-2000:]}")
    return points


def grid_runs(folder, jobs, reuse):
    config = configuration(folder)
    runs = folder / "grid"
    keys = [point_key(process, supply, temperature) for process, _ in PROCESSES
            for supply in SUPPLIES for temperature in TEMPERATURES]
    if reuse:
        output = (folder / f"{runs.name}.log").read_text()
    else:
        output = sweep(config, BENCH, [corner for _, corner in PROCESSES], runs, jobs,
                       SUPPLIES, TEMPERATURES)
    return collect(runs, keys, output)


def corner_runs(folder, jobs, reuse, corners):
    """Block figures at each corner's own temperature and the screen supply, by corner."""
    config = configuration(folder)
    runs = folder / "corners"
    names = [corner for _, corner in PROCESSES]
    keys = {point_key(corners[name][0], SCREEN_SUPPLY, corners[name][2]): name
            for name in names}
    if reuse:
        output = (folder / f"{runs.name}.log").read_text()
    else:
        output = sweep(config, BENCH, names, runs, jobs, [SCREEN_SUPPLY])
    found = collect(runs, list(keys), output)
    return {keys[key]: figures for key, figures in found.items()}


# signoff prints temp= and vdd= only for the values that --at sets
RESULT_LINE = re.compile(r"^(\S+) (\S+)(?: temp=(\S+))?(?: vdd=(\S+))?: (.*)$")
FIGURE_ITEM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def parse_results(output, bench, corners):
    """Figures of signoff's result lines for bench, keyed by (corner, supply, temperature).

    A supply or temperature left out of a line is the corner's own. A run
    that failed prints a message in place of its figures, which is kept as a
    string."""
    points = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        corner, temperature, supply, text = match.group(2, 3, 4, 5)
        if corner not in corners:
            raise WindowError(f"result of an unknown corner: {line.strip()}")
        _, own_supply, own_temperature = corners[corner]
        key = (corner, round(float(supply if supply else own_supply), 3),
               round(float(temperature if temperature else own_temperature), 1))
        items = [FIGURE_ITEM.match(item) for item in text.split(", ")]
        if not all(items):
            points[key] = text
            continue
        figures = {}
        for item in items:
            name, value = item.groups()
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise WindowError(f"{name} is not a number: {value!r}") from error
        points[key] = figures
    return points


def check_runs(folder, jobs, reuse, corners):
    """Cell-level screen figures at each checked corner, at the screen supply."""
    checks = {}
    for corner in CHECKS:
        runs = folder / f"check_{corner}"
        if reuse:
            output = (folder / f"{runs.name}.log").read_text()
        else:
            output = sweep(SOURCE, CHECK_BENCH, [corner], runs, jobs, [SCREEN_SUPPLY])
        found = parse_results(output, CHECK_BENCH, corners)
        key = (corner, SCREEN_SUPPLY, corners[corner][2])
        if key not in found:
            raise WindowError(f"{CHECK_BENCH}: no result line at {corner}, "
                              f"{SCREEN_SUPPLY:g} V; signoff said:\n{output[-2000:]}")
        checks[corner] = found[key]
    return checks


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def judge(figures):
    """(catch, no overkill) underdrives of one point, V, or None without a window.

    A point without the fit has no window only if its nominal margin is not
    above the specified one, as the fit's points then run out below it."""
    if "k1" not in figures:
        if "write_margin_mv" not in figures:
            raise WindowError(f"point printed neither the fit nor write_margin_mv: {figures}")
        if figures["write_margin_mv"] * 1e-3 > screen.SPECIFIED:
            raise WindowError(f"no fit at a write margin of {figures['write_margin_mv']} mV")
        return None
    return screen.window(screen.from_figures(figures))


def transistor_judge(figures):
    """(catch, no overkill) underdrives, V, of one cell-level screen run."""
    if isinstance(figures, str):
        raise WindowError(f"{CHECK_BENCH} run failed: {figures}")
    names = ("dv_catch_ideal_mv", "dv_overkill_ideal_mv")
    missing = [name for name in names if name not in figures]
    if missing:
        raise WindowError(f"{CHECK_BENCH} run printed no {', '.join(missing)}")
    values = tuple(figures[name] * 1e-3 for name in names)
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise WindowError(f"{CHECK_BENCH} figures out of range: {figures}")
    return values


def common_window(grid, process, supply):
    """(highest catch, lowest no overkill) over the temperatures, V, or None."""
    edges = [judge(grid[point_key(process, supply, temperature)])
             for temperature in TEMPERATURES]
    if any(edge is None for edge in edges):
        return None
    return max(edge[0] for edge in edges), min(edge[1] for edge in edges)


def draw(grid, checked, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(TEMPERATURES, ["#2c7bb6", "#00a6ca", "#7fbf3f", "#f39c12", "#d7191c"]))
    figure, axes = plt.subplots(1, len(PROCESSES), figsize=(11, 4.4), sharey=True)
    for axis, (process, corner) in zip(axes, PROCESSES):
        for temperature in TEMPERATURES:
            supplies, catches, overkills = [], [], []
            for supply in SUPPLIES:
                edges = judge(grid[point_key(process, supply, temperature)])
                if edges is not None:
                    supplies.append(supply)
                    catches.append(edges[0] * 1e3)
                    overkills.append(edges[1] * 1e3)
            colour = colours[temperature]
            axis.plot(supplies, catches, "-o", color=colour, markersize=2.5, linewidth=1,
                      label=f"{temperature:g} C")
            axis.plot(supplies, overkills, "--o", color=colour, markersize=2.5, linewidth=1)

        # window common to every temperature
        shared = [(supply, common_window(grid, process, supply)) for supply in SUPPLIES]
        shared = [(supply, edges) for supply, edges in shared if edges is not None]
        if shared:
            axis.fill_between([supply for supply, _ in shared],
                              [edges[0] * 1e3 for _, edges in shared],
                              [edges[1] * 1e3 for _, edges in shared],
                              where=[edges[1] > edges[0] for _, edges in shared],
                              color="#9fd89f", alpha=0.35, linewidth=0)
        axis.axvline(SCREEN_SUPPLY, color="black", linestyle=":", linewidth=1)
        if corner in checked:
            model, simulated = checked[corner]
            if model is not None:
                axis.plot([SCREEN_SUPPLY] * 2, [edge * 1e3 for edge in model], "o",
                          color="black", fillstyle="none", markersize=6)
            axis.plot([SCREEN_SUPPLY] * 2, [edge * 1e3 for edge in simulated], "kx",
                      markersize=6, markeredgewidth=1.5)
        axis.set_xlim(SUPPLIES[0] - 0.03, SUPPLIES[-1] + 0.03)
        axis.set_title(process, fontsize=9)
        axis.set_xlabel("VDD (V)", fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("write-wordline underdrive dV (mV)", fontsize=7)
    axes[0].legend(fontsize=6, loc="upper left")
    crosses = ""
    if checked:
        crosses = (" At " + " and ".join(checked) + ", 1.08 V and the corner's own "
                   "temperature: the model (circles) and the cell-level screen bench (crosses).")
    figure.suptitle("Model screen window. Solid: catch, the dV from which a cell of 100 mV "
                    "write margin is no longer written. Dashed: no overkill, the largest dV\n"
                    "at which a cell of 200 mV is still written. Green: the window common to "
                    "every temperature. Dotted: 1.08 V. No edge is drawn where the nominal\n"
                    f"cell's margin is at most 200 mV.{crosses}",
                    fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PLOT:
        raise WindowError(f"{path} is {path.stat().st_size} bytes")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def shown(edges, index):
    return f"{edges[index] * 1e3:.1f}" if edges is not None else "none"


def grid_table(grid):
    lines = ["| Process | Temp (C) | VDD (V) | Nominal margin (mV) | Catch (mV) "
             "| No overkill (mV) |", "|---|---|---|---|---|---|"]
    for process, _ in PROCESSES:
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                figures = grid[point_key(process, supply, temperature)]
                edges = judge(figures)
                lines.append(f"| {process} | {temperature:g} | {supply:.2f} | "
                             f"{figures['write_margin_mv']:.1f} | {shown(edges, 0)} | "
                             f"{shown(edges, 1)} |")
    return "\n".join(lines) + "\n"


def corner_rows(found, corners):
    lines = ["| Corner | Temp (C) | Nominal margin (mV) | k1 | k2 (1/V) | Catch (mV) "
             "| No overkill (mV) | Window (mV) |", "|---|---|---|---|---|---|---|---|"]
    for _, corner in PROCESSES:
        figures = found[corner]
        edges = judge(figures)
        window = f"{(edges[1] - edges[0]) * 1e3:.1f}" if edges is not None else "none"
        lines.append(f"| {corner} | {corners[corner][2]:g} | {figures['write_margin_mv']:.1f} | "
                     f"{figures.get('k1', math.nan):.4f} | "
                     f"{figures.get('k2_per_v', math.nan):.4f} | {shown(edges, 0)} | "
                     f"{shown(edges, 1)} | {window} |")
    return "\n".join(lines) + "\n"


def check_table(found, checks, corners):
    lines = ["| Corner | Temp (C) | Catch, model (mV) | Catch, transistors (mV) | Difference "
             "| No overkill, model (mV) | No overkill, transistors (mV) | Difference |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CHECKS:
        model = judge(found[corner])
        if model is None:
            raise WindowError(f"the model has no window at {corner}")
        simulated = transistor_judge(checks[corner])
        lines.append(f"| {corner} | {corners[corner][2]:g} | {model[0] * 1e3:.1f} | "
                     f"{simulated[0] * 1e3:.1f} | {(model[0] - simulated[0]) * 1e3:+.1f} | "
                     f"{model[1] * 1e3:.1f} | {simulated[1] * 1e3:.1f} | "
                     f"{(model[1] - simulated[1]) * 1e3:+.1f} |")
    return "\n".join(lines) + "\n"


def cost(grid):
    """(CPU minutes, Newton iterations) of the block runs."""
    for figures in grid.values():
        for name in ("cpu_s", "iterations"):
            if name not in figures:
                raise WindowError(f"a block run printed no {name}")
    return (sum(figures["cpu_s"] for figures in grid.values()) / 60,
            int(sum(figures["iterations"] for figures in grid.values())))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Screen window of the write-margin model.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff runs at a time")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs already in the folder")
    parser.add_argument("--no-checks", action="store_true",
                        help="model runs only, without the cell-level screen runs")
    options = parser.parse_args(argv)
    folder = options.out.resolve()

    try:
        corners = corner_table()
        grid = grid_runs(folder, options.jobs, options.reuse)
        found = corner_runs(folder, options.jobs, options.reuse, corners)
        checks = {} if options.no_checks else check_runs(folder, options.jobs, options.reuse,
                                                         corners)
        draw(grid, {corner: (judge(found[corner]), transistor_judge(figures))
                    for corner, figures in checks.items()}, PLOT)
        table = corner_rows(found, corners)
        if checks:
            table += "\n" + check_table(found, checks, corners)
        minutes, iterations = cost(grid)
        extra_minutes, extra_iterations = cost(found)
    except (WindowError, screen.ScreenError, OSError, KeyError, ValueError,
            tomllib.TOMLDecodeError) as error:
        print(f"model.screen_window: {error}", file=sys.stderr)
        return 1

    (folder / "screen_window.md").write_text(table + "\n" + grid_table(grid))
    print(table, end="")
    print(f"grid: {len(grid)} block runs, {minutes:.1f} CPU minutes, {iterations} iterations")
    print(f"corners: {len(found)} block runs, {extra_minutes:.1f} CPU minutes, "
          f"{extra_iterations} iterations")
    print(f"plot: {PLOT.relative_to(ROOT)}, tables: {folder / 'screen_window.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
