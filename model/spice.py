# ---------------------------------------------------------------------------
# spice.py  -  ngspice runs of the model's decks
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_INIT = f"{KIT}/libs.tech/ngspice/.spiceinit"
STANDARD_CELLS = f"{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# log lines that void a run even when ngspice exits with 0
FAILURES = re.compile(r"\berror\b|non-existent|timestep too small|singular matrix|"
                      r"aborted|fatal|no such vector|not found", re.I)
RESULT = re.compile(r"^result\s+(\w+)\s+(\S+)\s*$")


class SimulationError(Exception):
    """A run that failed, or whose output cannot be trusted."""


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise SimulationError(f"kit file missing: {path}")
    return path


def signoff_environment():
    """(run folder, header, netlist, supply in V) that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing: {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") \
            from error
    return Path(os.environ["SIGNOFF_DIR"]).resolve(), header, netlist, vdd


def run(deck, folder):
    """Run one deck in its own folder beside a copy of the kit's start-up file.

    Returns the log text. Raises SimulationError on a non-zero exit or on any
    log line that reports an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_file(KIT_INIT), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    # the kit's start-up file finds its OSDI models through $PDK
    environment = dict(os.environ, PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from error
    (folder / "run.log").write_text(done.stdout)

    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {done.returncode}")
    for line in done.stdout.splitlines():
        if FAILURES.search(line):
            raise SimulationError(f"{folder}/run.log: {line.strip()}")
    return done.stdout


def results(log, names):
    """Values of the deck's `echo "result NAME $&NAME"` lines, all of names required."""
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"unparsed result line: {line.strip()}") from error
        found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"results missing from the log: {', '.join(missing)}")
    return found


def cpu_seconds(log):
    match = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not match:
        raise SimulationError("run log has no rusage time")
    return float(match.group(1))


def write_point(folder, printed):
    """figures.json beside a block run: the point signoff ran it at and its figures,
    which the shmoo and the screen window read back."""
    point = {name.lower(): os.environ.get(name, "") for name in
             ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    (Path(folder) / "figures.json").write_text(
        json.dumps({"point": point, "figures": printed}, indent=1) + "\n")
