# ---------------------------------------------------------------------------
# cost.py  -  Newton iterations and analysis time of each bench
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.cost FOLDER [FOLDER ...]` on signoff's output folders.

Every ngspice log under a folder that carries `rusage time` adds its analysis
seconds to its bench, and its `rusage totiter` line its Newton iterations. A
log whose deck asks for no iteration count is counted as such, never as zero.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from meas.sequences import SEQUENCES

SECONDS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
ITERATIONS = re.compile(r"^Total iterations = ([0-9]+)\s*$", re.M)


class CostError(Exception):
    """A folder with no ngspice log, or a log line that does not parse."""


@dataclass
class Bench:
    runs: int = 0
    seconds: float = 0.0
    iterations: int = 0
    uncounted: int = 0                      # runs whose log has no iteration count
    longest: tuple = (0, "")                # (iterations, log path)


def iterations(text):
    """Newton iterations of one ngspice log summed over its runs, or None."""
    counts = ITERATIONS.findall(text)
    if not counts and "Total iterations" in text:
        raise CostError("unparsed iteration line")
    return sum(int(value) for value in counts) if counts else None


def run_figures(text):
    """(analysis seconds, Newton iterations or None) of one ngspice log, or None."""
    seconds = SECONDS.findall(text)
    if not seconds:
        if "Total analysis time" in text:
            raise CostError("unparsed analysis time line")
        return None
    return sum(float(value) for value in seconds), iterations(text)


# decks of the whole core; a command bench's own full-core deck runs in core/
FULL_CORE = set(SEQUENCES)


def bench_name(path, root):
    """Bench of a log: the folder under spec/, with the fault that ran it."""
    parts = path.relative_to(root).parts
    name = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
    if "core" in parts[:-1]:
        name += " core"
    if "faults" in parts:
        name = f"{name} (fault {parts[parts.index('faults') + 1]})"
    return name


def collect(folders):
    benches = {}
    for root in folders:
        root = Path(root)
        if not root.is_dir():
            raise CostError(f"no folder {root}")
        found = 0
        for path in sorted(root.rglob("*.log")):
            try:
                figures = run_figures(path.read_text(errors="replace"))
            except CostError as error:
                raise CostError(f"{path}: {error}") from error
            if figures is None:
                continue
            found += 1
            seconds, iterations = figures
            bench = benches.setdefault(bench_name(path, root), Bench())
            bench.runs += 1
            bench.seconds += seconds
            if iterations is None:
                bench.uncounted += 1
            else:
                bench.iterations += iterations
                bench.longest = max(bench.longest, (iterations, str(path)))
        if not found:
            raise CostError(f"no ngspice log with its analysis time under {root}")
    return benches


def full_core(name):
    bench = name.split(" (fault")[0]
    return bench in FULL_CORE or bench.endswith(" core")


def table(benches):
    lines = [f"{'bench':<34} {'runs':>5} {'iterations':>11} {'analysis s':>11}  longest run"]
    for name, bench in sorted(benches.items(), key=lambda item: -item[1].seconds):
        counted = f"{bench.iterations:>11d}" if not bench.uncounted else \
            f"{'not logged':>11}" if bench.uncounted == bench.runs else \
            f"{bench.iterations:>10d}+"
        lines.append(f"{name:<34} {bench.runs:>5d} {counted} {bench.seconds:>11.0f}"
                     f"  {bench.longest[0] if bench.longest[0] else '':>7}")
    total = sum(bench.iterations for bench in benches.values())
    seconds = sum(bench.seconds for bench in benches.values())
    uncounted = sum(bench.uncounted for bench in benches.values())
    longest = max(bench.longest for bench in benches.values())
    core = [bench for name, bench in benches.items() if full_core(name)]
    lines.append(f"{'full-core runs':<34} {sum(b.runs for b in core):>5d} "
                 f"{sum(b.iterations for b in core):>11d} {sum(b.seconds for b in core):>11.0f}"
                 f"  {max((b.longest for b in core), default=(0, ''))[0]:>7}")
    lines.append(f"{'all runs':<34} {sum(b.runs for b in benches.values()):>5d} "
                 f"{total:>11d} {seconds:>11.0f}")
    if uncounted:
        lines.append(f"{uncounted} runs print no iteration count and are left out of the total")
    lines.append(f"longest run: {longest[0]} iterations, {longest[1]}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m meas.cost FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    try:
        print(table(collect(argv[1:])))
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
