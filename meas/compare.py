# ---------------------------------------------------------------------------
# compare.py  -  bench figures of two step-control settings side by side
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.compare BEFORE AFTER` on two `signoff sim --out` folders.

Each figure of each bench and corner is judged by the rule of its kind below.
A figure or a run present in one folder and missing in the other is a miss,
never a pass.
"""

import re
import sys
from pathlib import Path

from meas.cost import CostError, iterations

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")

# figure: (kind, bound)
EQUAL = ("equal", 0.0)
RULES = {
    "bits_right":            EQUAL,
    "pass":                  EQUAL,
    "operations":            EQUAL,
    "writes":                EQUAL,
    "done_cycles":           EQUAL,
    "nodes_right":           EQUAL,
    "nodes":                 EQUAL,
    "done_ns":               ("absolute", 1.0),
    "idd_avg_ua":            ("relative", 0.02),
    "idd_block1_ua":         ("relative", 0.02),
    "idd_block2_ua":         ("relative", 0.02),
    "idd_block3_ua":         ("relative", 0.02),
    "idd_block4_ua":         ("relative", 0.02),
    # already a percentage: each block current may move 2 %, so the spread
    # between them is held to 2 points, not to 2 % of itself
    "idd_block_spread_pct":  ("absolute", 2.0),
    "idd_na":                ("relative", 0.02),
    "idd_array_na":          ("relative", 0.02),
    "idd_periphery_na":      ("relative", 0.02),
    "leakage_per_bit_na":    ("relative", 0.02),
    "rbl_min_mv":            ("absolute", 10.0),
    "rbl_read1_min_mv":      ("absolute", 10.0),
}


class CompareError(Exception):
    """A run folder without figures, or a figure line that does not parse."""


def run_figures(folder):
    """Figures printed by one run's post script, with its iterations and stop."""
    post = folder / "post.log"
    log = folder / "run.log"
    if not post.is_file() or not log.is_file():
        raise CompareError(f"{folder}: no post.log or run.log")
    figures = {}
    for line in post.read_text().splitlines():
        if " = " not in line or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CompareError(f"{post}: unparsed figure line: {line.strip()}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise CompareError(f"{post}: unparsed value: {line.strip()}") from error
    text = log.read_text(errors="replace")
    try:
        count = iterations(text)
    except CostError as error:
        raise CompareError(f"{log}: {error}") from error
    if count is None:
        raise CompareError(f"{log}: no iteration count")
    figures["iterations"] = float(count)
    figures["timestep_too_small"] = float("timestep too small" in text.lower())
    return figures


def runs(root):
    """{(bench, corner): figures} of every run under a signoff output folder."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise CompareError(f"no run folder under {root}")
    found = {}
    for post in sorted(spec.glob("*/*/post.log")):
        found[(post.parent.parent.name, post.parent.name)] = run_figures(post.parent)
    if not found:
        raise CompareError(f"no runs under {spec}")
    return found


def judge(name, before, after):
    """True when the figure moved within its rule, None for a figure with no rule (shown only)."""
    if name == "timestep_too_small":
        return after == 0
    if name not in RULES:
        return None
    kind, bound = RULES[name]
    if kind == "equal":
        return before == after
    if kind == "absolute":
        return abs(after - before) < bound
    return abs(after - before) < bound * abs(before)


def compare(before_root, after_root):
    """Rows of (bench, corner, figure, before, after, verdict) and the count of misses."""
    before, after = runs(before_root), runs(after_root)
    rows, misses = [], 0
    for key in sorted(set(before) | set(after)):
        if key not in before or key not in after:
            rows.append((*key, "run", None, None, False))
            misses += 1
            continue
        names = sorted(set(before[key]) | set(after[key]))
        for name in names:
            if name not in before[key] or name not in after[key]:
                rows.append((*key, name, before[key].get(name), after[key].get(name), False))
                misses += 1
                continue
            verdict = judge(name, before[key][name], after[key][name])
            if verdict is False:
                misses += 1
            rows.append((*key, name, before[key][name], after[key][name], verdict))
    return rows, misses


def text(rows, misses):
    lines = [f"{'bench':<10} {'corner':<8} {'figure':<22} {'before':>12} {'after':>12}  verdict"]
    for bench, corner, name, before, after, verdict in rows:
        shown = ["" if value is None else f"{value:.6g}" for value in (before, after)]
        word = {True: "same" if before == after else "within", False: "MOVED",
                None: ""}[verdict]
        lines.append(f"{bench:<10} {corner:<8} {name:<22} {shown[0]:>12} {shown[1]:>12}  {word}")
    lines.append(f"{misses} figures outside their bounds")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.compare BEFORE AFTER", file=sys.stderr)
        return 2
    try:
        rows, misses = compare(argv[1], argv[2])
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(text(rows, misses))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
