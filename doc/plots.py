#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  -  datasheet waveform plots from bench runs
# ---------------------------------------------------------------------------
"""Usage: python3 doc/plots.py access WAVES VDD PNG"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import sequences  # noqa: E402
from meas.waves import load_wrdata  # noqa: E402


def access(waves_path, vdd, png):
    names = [short for short, _ in sequences.saved("access")]
    waves = load_wrdata(waves_path, names)
    time = waves["time"] * 1e9
    rises = sequences.access().rises()

    figure, (write, read) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=90, sharey=True)

    # write of 0xFFFF to word 0
    window = (time > rises[1] - 1.0) & (time < rises[1] + 13.0)
    for name, label in (("clk", "CLK"), ("wwl0", "WWL0"), ("pu_n", "PU_N"),
                        ("wbl0", "WBL0"), ("wblb0", "WBLB0")):
        write.plot(time[window], waves[name][window], label=label, linewidth=1.0)
    write.set_title("write, word 0", fontsize=9)

    # read of 0xFFFF from word 0 after a read of 0x0000
    window = (time > rises[5] - 1.0) & (time < rises[5] + 13.0)
    for name, label in (("clk", "CLK"), ("pre_n", "PRE_N"), ("rwl0", "RWL0"), ("q0", "Q0")):
        read.plot(time[window], waves[name][window], label=label, linewidth=1.0)
    read.set_title("read, word 0", fontsize=9)

    for axes in (write, read):
        axes.set_xlabel("time (ns)", fontsize=8)
        axes.legend(fontsize=7, loc="center right")
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    write.set_ylabel(f"volts (VDD {vdd:g} V)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) != 5 or argv[1] != "access":
        print(__doc__, file=sys.stderr)
        return 2
    access(argv[2], float(argv[3]), argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
