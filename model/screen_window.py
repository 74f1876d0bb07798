# ---------------------------------------------------------------------------
# screen_window.py  -  screen window over supply and temperature
# ---------------------------------------------------------------------------
"""Run as `python3 -m model.screen_window` from the project root (make screen-window).

The write-trip and write-driver block bench runs through `signoff sim` at
every point of the shmoo's grid and at the five corners at 1.08 V, and the
cell-level screen bench of the macro's configuration at two of those corners.
"""

import argparse
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from meas.screen import SCREEN_DV_MV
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
# five corners took about 12 CPU minutes and the two cell-level runs 42 s,
# 7.5 minutes in all at 2 at a time.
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
    """The macro's configuration with the write-trip and write-driver block bench in
    place of its benches."""
    return shmoo.bench_configuration(folder / "screen_window.toml", f"""
[[bench]]
name    = "{BENCH}"
cell    = ["bitcell", "write_driver"]
command = "python3 -m model.screen_bench"
""")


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
        points[key] = shmoo.result_figures(text, WindowError)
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

KINDS = ("driver", "ideal")

# printed names of the cell-level screen bench
TRANSISTOR_FIGURES = {"driver": ("dv_catch_mv", "dv_overkill_mv"),
                      "ideal":  ("dv_catch_ideal_mv", "dv_overkill_ideal_mv")}


def judge(figures, kind):
    """(catch, no overkill) underdrives of one point, V, or None without a window.

    kind is "driver" for the window through the column's write driver and
    "ideal" for the cell's own, with WBL held at 0 V. A point without the
    fit has no window only if its nominal margin is not above the specified
    one, as the fit's points then run out below it."""
    if kind not in KINDS:
        raise WindowError(f"no window of kind {kind!r}")
    if "k1" not in figures:
        if "write_margin_mv" not in figures:
            raise WindowError(f"point printed neither the fit nor write_margin_mv: {figures}")
        if figures["write_margin_mv"] * 1e-3 > screen.SPECIFIED:
            raise WindowError(f"no fit at a write margin of {figures['write_margin_mv']} mV")
        return None
    curve = screen.from_figures(figures)
    if kind == "ideal":
        return screen.window(curve)
    return screen.driver_window(curve, screen.bitline_from_figures(figures))


def transistor_judge(figures):
    """Both windows of one cell-level screen run, (catch, no overkill) in V by kind.

    The driver's edges may lie below zero, the cell's own may not."""
    if isinstance(figures, str):
        raise WindowError(f"{CHECK_BENCH} run failed: {figures}")
    names = [name for kind in KINDS for name in TRANSISTOR_FIGURES[kind]]
    missing = [name for name in names if name not in figures]
    if missing:
        raise WindowError(f"{CHECK_BENCH} run printed no {', '.join(missing)}")
    windows = {kind: tuple(figures[name] * 1e-3 for name in TRANSISTOR_FIGURES[kind])
               for kind in KINDS}
    if not all(math.isfinite(value) for edges in windows.values() for value in edges):
        raise WindowError(f"{CHECK_BENCH} figures not finite: {figures}")
    if min(windows["ideal"]) < 0:
        raise WindowError(f"{CHECK_BENCH} ideal-bitline edge below zero: {figures}")
    return windows


def common_window(grid, process, supply, kind="driver"):
    """(highest catch, lowest no overkill) over the temperatures, V, or None."""
    edges = [judge(grid[point_key(process, supply, temperature)], kind)
             for temperature in TEMPERATURES]
    if any(edge is None for edge in edges):
        return None
    return max(edge[0] for edge in edges), min(edge[1] for edge in edges)


def draw(grid, checked, path):
    """Driver window in the top row of panels, the cell's own in the bottom row.

    checked holds, by corner, the model's and the transistors' windows by kind."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    colours = dict(zip(TEMPERATURES, ["#2c7bb6", "#00a6ca", "#7fbf3f", "#f39c12", "#d7191c"]))
    rows = {"driver": 1.0, "ideal": 0.55}
    figure, axes = plt.subplots(len(rows), len(PROCESSES), figsize=(11, 7.2), sharex=True,
                                sharey="row", gridspec_kw={"height_ratios": [3, 2]})
    for row, (kind, strength) in zip(axes, rows.items()):
        for axis, (process, corner) in zip(row, PROCESSES):
            for temperature in TEMPERATURES:
                supplies, catches, overkills = [], [], []
                for supply in SUPPLIES:
                    edges = judge(grid[point_key(process, supply, temperature)], kind)
                    if edges is not None:
                        supplies.append(supply)
                        catches.append(edges[0] * 1e3)
                        overkills.append(edges[1] * 1e3)
                colour = colours[temperature]
                axis.plot(supplies, catches, "-o", color=colour, alpha=strength,
                          markersize=2.5, linewidth=1, label=f"{temperature:g} C")
                axis.plot(supplies, overkills, "--o", color=colour, alpha=strength,
                          markersize=2.5, linewidth=1)

            # window common to every temperature
            shared = [(supply, common_window(grid, process, supply, kind))
                      for supply in SUPPLIES]
            shared = [(supply, edges) for supply, edges in shared if edges is not None]
            if shared:
                axis.fill_between([supply for supply, _ in shared],
                                  [edges[0] * 1e3 for _, edges in shared],
                                  [edges[1] * 1e3 for _, edges in shared],
                                  where=[edges[1] > edges[0] for _, edges in shared],
                                  color="#9fd89f", alpha=0.35 * strength, linewidth=0)
            axis.axvline(SCREEN_SUPPLY, color="black", linestyle=":", linewidth=1)
            axis.axhline(0, color="grey", linewidth=0.6)
            if kind == "driver":
                axis.axhline(SCREEN_DV_MV, color="#7b3294", linestyle="-.", linewidth=1)
            if corner in checked:
                model, simulated = checked[corner]
                if model[kind] is not None:
                    axis.plot([SCREEN_SUPPLY] * 2, [edge * 1e3 for edge in model[kind]], "o",
                              color="black", fillstyle="none", markersize=6)
                axis.plot([SCREEN_SUPPLY] * 2, [edge * 1e3 for edge in simulated[kind]], "kx",
                          markersize=6, markeredgewidth=1.5)
            axis.set_xlim(SUPPLIES[0] - 0.03, SUPPLIES[-1] + 0.03)
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.3)
        row[0].set_ylabel(f"{'Through the write driver' if kind == 'driver' else 'WBL at 0 V'}"
                          "\nwrite-wordline underdrive dV (mV)", fontsize=7)
    for axis, (process, _) in zip(axes[0], PROCESSES):
        axis.set_title(process, fontsize=9)
    for axis in axes[-1]:
        axis.set_xlabel("VDD (V)", fontsize=7)
    axes[0][0].legend(fontsize=6, loc="lower left")
    crosses = ""
    if checked:
        crosses = (" At " + " and ".join(checked) + ", 1.08 V and the corner's own temperature: "
                   "the model (circles) and the cell-level screen bench (crosses).")
    figure.suptitle("Model screen window. Top: the macro's, with WBL pulled low by the column's "
                    "write driver. Bottom, lighter: the cell's own, with WBL at 0 V.\n"
                    "Solid: catch, the dV from which a cell of 100 mV write margin is no longer "
                    "written. Dashed: no overkill, the largest dV at which a cell of 200 mV\n"
                    "is still written. Green: the window common to every temperature. "
                    f"Dotted: 1.08 V. Dash-dotted: the screen level, {SCREEN_DV_MV} mV. "
                    "No edge is drawn where the\nnominal cell's margin is at most 200 mV."
                    f"{crosses}", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)

    # a palette of 128 colours keeps the two rows of panels a small file
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    if path.stat().st_size > LARGEST_PLOT:
        raise WindowError(f"{path} is {path.stat().st_size} bytes")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def shown(edges, index):
    return f"{edges[index] * 1e3:.1f}" if edges is not None else "none"


def grid_table(grid):
    lines = ["| Process | Temp (C) | VDD (V) | Nominal margin (mV) | VB0 (mV) | Catch (mV) "
             "| No overkill (mV) | Catch, 0 V (mV) | No overkill, 0 V (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for process, _ in PROCESSES:
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                figures = grid[point_key(process, supply, temperature)]
                driver, ideal = judge(figures, "driver"), judge(figures, "ideal")
                lines.append(f"| {process} | {temperature:g} | {supply:.2f} | "
                             f"{figures['write_margin_mv']:.1f} | "
                             f"{figures.get('vb0_mv', math.nan):.1f} | {shown(driver, 0)} | "
                             f"{shown(driver, 1)} | {shown(ideal, 0)} | {shown(ideal, 1)} |")
    return "\n".join(lines) + "\n"


def bitline_table(found, checks, corners):
    """The model's WBL against the transistors' just before each boundary cell flips."""
    lines = ["| Corner | Temp (C) | Cell | dV, transistors (mV) | WBL, model (mV) "
             "| WBL, transistors (mV) | Difference |", "|---|---|---|---|---|---|---|"]
    for corner in CHECKS:
        bitline = screen.bitline_from_figures(found[corner])
        for cell in ("catch", "overkill"):
            names = (f"dv_{cell}_mv", f"wbl_{cell}_mv")
            if isinstance(checks[corner], str) or not all(name in checks[corner]
                                                          for name in names):
                raise WindowError(f"{CHECK_BENCH} at {corner} printed no {' or '.join(names)}")
            underdrive, simulated = (checks[corner][name] for name in names)
            model = screen.bitline_level(bitline, underdrive * 1e-3) * 1e3
            lines.append(f"| {corner} | {corners[corner][2]:g} | {cell} | {underdrive:.1f} | "
                         f"{model:.1f} | {simulated:.1f} | {model - simulated:+.1f} |")
    return "\n".join(lines) + "\n"


def common_table(grid):
    lines = [f"| Process | VDD (V) | Catch (mV) | No overkill (mV) | Window (mV) "
             f"| Holds {SCREEN_DV_MV} mV |", "|---|---|---|---|---|---|"]
    for process, _ in PROCESSES:
        for supply in SUPPLIES:
            edges = common_window(grid, process, supply)
            if edges is None:
                width, holds = "none", "no"
            else:
                width = f"{(edges[1] - edges[0]) * 1e3:.1f}"
                holds = "yes" if edges[0] < SCREEN_DV_MV * 1e-3 < edges[1] else "no"
            lines.append(f"| {process} | {supply:.2f} | {shown(edges, 0)} | {shown(edges, 1)} "
                         f"| {width} | {holds} |")
    return "\n".join(lines) + "\n"


def corner_rows(found, corners):
    lines = ["| Corner | Temp (C) | Nominal margin (mV) | k1 | k2 (1/V) | VB0 (mV) | g1 "
             "| g2 (1/V) | Catch (mV) | No overkill (mV) | Window (mV) | Catch, 0 V (mV) "
             "| No overkill, 0 V (mV) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for _, corner in PROCESSES:
        figures = found[corner]
        driver, ideal = judge(figures, "driver"), judge(figures, "ideal")
        window = f"{(driver[1] - driver[0]) * 1e3:.1f}" if driver is not None else "none"
        lines.append(f"| {corner} | {corners[corner][2]:g} | {figures['write_margin_mv']:.1f} | "
                     f"{figures.get('k1', math.nan):.4f} | "
                     f"{figures.get('k2_per_v', math.nan):.4f} | "
                     f"{figures.get('vb0_mv', math.nan):.1f} | "
                     f"{figures.get('g1', math.nan):.4f} | "
                     f"{figures.get('g2_per_v', math.nan):.4f} | {shown(driver, 0)} | "
                     f"{shown(driver, 1)} | {window} | {shown(ideal, 0)} | {shown(ideal, 1)} |")
    return "\n".join(lines) + "\n"


def check_table(found, checks, corners):
    lines = ["| Corner | Temp (C) | WBL | Catch, model (mV) | Catch, transistors (mV) "
             "| Difference | No overkill, model (mV) | No overkill, transistors (mV) "
             "| Difference |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CHECKS:
        simulated = transistor_judge(checks[corner])
        for kind, label in (("driver", "driver"), ("ideal", "0 V")):
            model = judge(found[corner], kind)
            if model is None:
                raise WindowError(f"the model has no window at {corner}")
            transistors = simulated[kind]
            lines.append(f"| {corner} | {corners[corner][2]:g} | {label} | "
                         f"{model[0] * 1e3:.1f} | {transistors[0] * 1e3:.1f} | "
                         f"{(model[0] - transistors[0]) * 1e3:+.1f} | {model[1] * 1e3:.1f} | "
                         f"{transistors[1] * 1e3:.1f} | {(model[1] - transistors[1]) * 1e3:+.1f} |")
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
        checked = {corner: ({kind: judge(found[corner], kind) for kind in KINDS},
                            transistor_judge(figures))
                   for corner, figures in checks.items()}
        draw(grid, checked, PLOT)
        table = corner_rows(found, corners)
        if checks:
            table += "\n" + check_table(found, checks, corners)
            table += "\n" + bitline_table(found, checks, corners)
        table += "\n" + common_table(grid)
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
