# ---------------------------------------------------------------------------
# standby_breakdown.py  -  standby current by supply pin and block
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.standby_breakdown deck|figures|table` (make standby-breakdown).

deck writes a copy of the standby bench in which every block's supply pin,
and each bitline between the column periphery and the cells, has its own
0 V source. The column in it is the extraction's, split by device, so the
copy differs from the standby bench in those sources alone.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from benches.generate import deck as bench_deck
from meas import core_post, sequences
from meas.waves import WaveError, average, load_wrdata
from model.shmoo import bench_configuration

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "breakdown"
EXTRACTED = ROOT / "build" / "extracted" / "column.spice"
WL_DRIVER = ROOT / "build" / "netlist" / "wl_driver.spice"
ARRAY = ROOT / "spice" / "array.spice"
CORE = ROOT / "spice" / "sram_core.spice"
BITS = sequences.BITS

# block supply nets of the split core, in port order
SUPPLIES = ["VDD_MUX", "VDD_LATCH", "VDD_CLOCK", "VDD_DECODER", "VDD_RWL", "VDD_WWL",
            "VDD_PRE", "VDD_SENSE", "VDD_WRITE"]
CORE_CELLS = {"test_mux": "VDD_MUX", "input_latch": "VDD_LATCH", "clock_gen": "VDD_CLOCK",
              "row_decoder": "VDD_DECODER"}
COLUMN_SUPPLIES = ["VDD_PRE", "VDD_SENSE", "VDD_WRITE"]

# bitline sources in each column: name, positive node, negative node
BITLINE_SOURCES = [("vpre_rbl", "rbl_pre", "rbl"), ("vsense_rbl", "rbl_sense", "rbl"),
                   ("vcell_rbl", "rbl", "rbl_cell"), ("vcell_wbl", "wbl", "wbl_cell"),
                   ("vcell_wblb", "wblb", "wblb_cell")]

# vectors of the breakdown file: short name, ngspice expression
VECTORS = ([(net.lower(), f"i(v{net.lower()})") for net in SUPPLIES]
           + [(name, name) for name, _, _ in BITLINE_SOURCES])


class BreakdownError(Exception):
    """A netlist that does not split as expected, or a run without figures."""


# ---------------------------------------------------------------------------
# Netlist cards
# ---------------------------------------------------------------------------

def cards(text):
    """SPICE cards with their continuation lines joined; comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuit(text, name):
    """Ports and body cards of one .subckt."""
    body, ports, inside = [], None, False
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(card)
    raise BreakdownError(f"no subcircuit {name}")


def wrap(card, width=100):
    lines, line = [], ""
    for word in card.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


# ---------------------------------------------------------------------------
# Split subcircuits
# ---------------------------------------------------------------------------

def column_block(nodes):
    """Block of one extracted device from its terminal nets."""
    names = [node.lower() for node in nodes]
    if any(re.match(r"xcell\d+_", node) for node in names):
        return "cell"
    if any(node.startswith("xsense_") for node in names) or "q" in names:
        return "sense"
    if any(node.startswith("xwrite_") for node in names) or {"d", "pu_n", "wclk"} & set(names):
        return "write"
    if "pre_n" in names:
        return "pre"
    raise BreakdownError(f"device on {' '.join(nodes)} belongs to no block")


COLUMN_SUPPLY = {"sense": "VDD_SENSE", "write": "VDD_WRITE", "pre": "VDD_PRE"}
COLUMN_BITLINE = {("cell", "rbl"): "rbl_cell", ("cell", "wbl"): "wbl_cell",
                  ("cell", "wblb"): "wblb_cell", ("pre", "rbl"): "rbl_pre",
                  ("sense", "rbl"): "rbl_sense"}


def column_split(text):
    """The extracted column with its supplies and bitlines split by block."""
    ports, body = subcircuit(text, "column")
    if [port.upper() for port in ports[-3:]] != ["VDD", "VDDA", "VSS"]:
        raise BreakdownError(f"column ports end in {ports[-3:]}, not VDD VDDA VSS")
    out = [".subckt column_split " + " ".join(ports[:-3] + COLUMN_SUPPLIES + ["VDDA", "VSS"])]
    counts = {}
    for card in body:
        words = card.split()
        if words[0][0].upper() == "X":
            nodes, rest = words[1:5], words[5:]
            block = column_block(nodes)
            counts[block] = counts.get(block, 0) + 1
            renamed = []
            for node in nodes:
                if node.upper() == "VDD":
                    if block == "cell":
                        raise BreakdownError(f"bit cell device {words[0]} on VDD")
                    node = COLUMN_SUPPLY[block]
                node = COLUMN_BITLINE.get((block, node.lower()), node)
                renamed.append(node)
            out.append(" ".join([words[0]] + renamed + rest))
        elif words[0][0].upper() == "C":
            # wiring capacitors stay on the shared nets, which carry no DC
            nodes = ["VDD_WRITE" if node.upper() == "VDD" else node for node in words[1:3]]
            out.append(" ".join([words[0]] + nodes + words[3:]))
        else:
            raise BreakdownError(f"unexpected card in the extraction: {card}")
    if counts.get("cell", 0) != 16 * 8 or counts.get("pre", 0) != 1:
        raise BreakdownError(f"devices by block {counts}, expected 128 in cells and 1 precharge")
    out.append("* bitlines between the periphery and the cells")
    out += [f"{name} {plus} {minus} 0" for name, plus, minus in BITLINE_SOURCES]
    out.append(".ends column_split")
    return out


def wl_driver_split(text):
    """The wordline driver with its read and write paths on supplies of their own."""
    ports, body = subcircuit(text, "wl_driver")
    if [port.upper() for port in ports[-3:]] != ["VWL", "VDD", "VSS"]:
        raise BreakdownError(f"wl_driver ports end in {ports[-3:]}, not VWL VDD VSS")
    out = [".subckt wl_driver_split " + " ".join(ports[:-2] + ["VDD_RWL", "VDD_WWL", "VSS"])]
    for card in body:
        words = card.split()
        path = words[0].upper()[:3]
        if path not in ("XMR", "XMW"):
            raise BreakdownError(f"wl_driver device {words[0]} is on neither path")
        supply = "VDD_RWL" if path == "XMR" else "VDD_WWL"
        out.append(" ".join([words[0]] + [supply if node.upper() == "VDD" else node
                                          for node in words[1:5]] + words[5:]))
    out.append(".ends wl_driver_split")
    return out


def instance_split(card, cell, supplies, new_cell):
    """An instance card with its VDD pin (and the array's VDDA) spread over supplies."""
    words = card.split()
    if words[-1].lower() != cell:
        return card
    if cell == "array" or cell == "column":
        if [word.upper() for word in words[-4:-1]] != ["VDD", "VDDA", "VSS"]:
            raise BreakdownError(f"{words[0]} does not end in VDD VDDA VSS")
        return " ".join(words[:-4] + supplies + ["VDDA", "VSS", new_cell])
    if cell == "wl_driver":
        if [word.upper() for word in words[-4:-1]] != ["VWL", "VDD", "VSS"]:
            raise BreakdownError(f"{words[0]} does not end in VWL VDD VSS")
        return " ".join(words[:-3] + supplies + ["VSS", new_cell])
    if [word.upper() for word in words[-3:-1]] != ["VDD", "VSS"]:
        raise BreakdownError(f"{words[0]} does not end in VDD VSS")
    return " ".join(words[:-3] + supplies + ["VSS", new_cell])


def array_split(text):
    ports, body = subcircuit(text, "array")
    out = [".subckt array_split " + " ".join(ports[:-3] + COLUMN_SUPPLIES + ["VDDA", "VSS"])]
    out += [instance_split(card, "column", COLUMN_SUPPLIES, "column_split") for card in body]
    out.append(".ends array_split")
    return out


def core_split(text):
    ports, body = subcircuit(text, "sram_core")
    if [port.upper() for port in ports[-4:]] != ["VDD", "VDDA", "VWL", "VSS"]:
        raise BreakdownError(f"sram_core ports end in {ports[-4:]}")
    out = [".subckt sram_core_split " + " ".join(ports[:-4] + SUPPLIES + ["VDDA", "VWL", "VSS"])]
    for card in body:
        for cell, supply in CORE_CELLS.items():
            card = instance_split(card, cell, [supply], cell)
        card = instance_split(card, "wl_driver", ["VDD_RWL", "VDD_WWL"], "wl_driver_split")
        card = instance_split(card, "array", COLUMN_SUPPLIES, "array_split")
        if re.search(r"\bvdd\b", card, re.IGNORECASE):
            raise BreakdownError(f"card left on VDD: {card}")
        out.append(card)
    out.append(".ends sram_core_split")
    return out


# ---------------------------------------------------------------------------
# Deck and configuration
# ---------------------------------------------------------------------------

def split_netlist():
    rule = "* " + "-" * 75
    lines = [rule, "* split.spice  -  macro core with one supply net a block", rule,
             "* Generated by meas/standby_breakdown.py from the extracted column,",
             "* build/netlist/wl_driver.spice, spice/array.spice and",
             "* spice/sram_core.spice; not used in sign-off.", ""]
    for part in (column_split(EXTRACTED.read_text()), wl_driver_split(WL_DRIVER.read_text()),
                 array_split(ARRAY.read_text()), core_split(CORE.read_text())):
        for card in part:
            lines += wrap(card)
        lines.append("")
    return "\n".join(lines)


def split_deck(folder):
    """The standby bench with the split core and its 0 V sources."""
    text = bench_deck("standby", sequences.SEQUENCES["standby"](), flat=True,
                      includes=["* split core, written beside this deck",
                                f".include $ROOT/{(folder / 'split.spice').relative_to(ROOT)}"])
    text = text.replace("standby.sp  -  supply current with the clock stopped",
                        "standby_split.sp  -  standby current a block")
    text = text.replace("* Generated by benches/generate.py from meas/sequences.py; edit those,\n"
                        "* not this file.",
                        "* Generated by meas/standby_breakdown.py from the standby bench; not\n"
                        "* used in sign-off.")
    old = "+ vdd vdda vwl 0 sram_core\n"
    if old not in text:
        raise BreakdownError("the standby deck has no sram_core instance to split")
    sources = ["* one 0 V source a block on the macro's VDD"]
    sources += [f"v{net.lower():<12s} vdd {net.lower():<12s} 0" for net in SUPPLIES]
    new = ("+ " + " ".join(net.lower() for net in SUPPLIES) + "\n+ vdda vwl 0 sram_core_split\n\n"
           + "\n".join(sources) + "\n")
    text = text.replace(old, new)

    # KLU took about three times the Newton iterations of the standby bench
    # once the 0 V sources were in (60 ns at ff_hot), the default sparse
    # solver the same as the standby bench, so the copy leaves KLU out.
    options = ".options method=gear klu noopiter"
    if options not in text:
        raise BreakdownError("the standby deck's options have changed")
    text = text.replace(options, ".options method=gear noopiter")

    sums = []
    for name, _, _ in BITLINE_SOURCES:
        terms = [f"i(v.xdut.xarray.xcolumn{bit}.{name})" for bit in range(BITS)]
        sums.append(f"let {name} = " + " + ".join(terms))
    saves = [f"i(v.xdut.xarray.xcolumn{bit}.{name})"
             for bit in range(BITS) for name, _, _ in BITLINE_SOURCES]
    saves += [expression for _, expression in VECTORS[:len(SUPPLIES)]]
    control = text.index("run\n", text.index(".control"))
    save_line = text.rindex("save ", 0, control)
    end_of_save = text.index("\n", save_line)
    text = text[:end_of_save] + "\n" + "save " + " ".join(saves) + text[end_of_save:]
    write = "wrdata breakdown_waves.txt " + " ".join(expression for _, expression in VECTORS)
    end = text.index(".endc")
    text = text[:end] + "\n".join(sums + [write]) + "\n" + text[end:]
    return text


def write_deck(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split_netlist())
    (folder / "standby_split.sp").write_text(split_deck(folder))
    deck_path = (folder / "standby_split.sp").relative_to(ROOT)
    return bench_configuration(folder / "breakdown.toml", f"""
[[bench]]
name    = "standby_split"
deck    = "{deck_path}"
post    = "python3 -m meas.standby_breakdown figures"
minutes = 60
""")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def block_currents(currents):
    """Currents in A by block, and by supply pin, from the window averages."""
    bitline_wbl = currents["vcell_wbl"] + currents["vcell_wblb"]
    blocks = {
        "bit cells, VDDA":             currents["vdda"],
        "bit cells, read bitline":     currents["vcell_rbl"],
        "bit cells, write bitlines":   bitline_wbl,
        "precharge, own":              currents["vdd_pre"] - currents["vpre_rbl"],
        "sense latch, own":            currents["vdd_sense"] - currents["vsense_rbl"],
        "write driver, own":           currents["vdd_write"] - bitline_wbl,
        "read wordline drivers":       currents["vdd_rwl"],
        "write wordline drivers, VDD": currents["vdd_wwl"],
        "write wordline drivers, VWL": currents["vwl"],
        "row decoder":                 currents["vdd_decoder"],
        "clock generator":             currents["vdd_clock"],
        "input latches":               currents["vdd_latch"],
        "test multiplexers":           currents["vdd_mux"],
    }
    pins = {"VDD": sum(currents[net.lower()] for net in SUPPLIES),
            "VDDA": currents["vdda"], "VWL": currents["vwl"]}
    return blocks, pins


FIGURE_NAMES = {
    "bit cells, VDDA":             "cells_vdda_na",
    "bit cells, read bitline":     "cells_rbl_na",
    "bit cells, write bitlines":   "cells_wbl_na",
    "precharge, own":              "precharge_na",
    "sense latch, own":            "sense_na",
    "write driver, own":           "write_driver_na",
    "read wordline drivers":       "rwl_drivers_na",
    "write wordline drivers, VDD": "wwl_drivers_vdd_na",
    "write wordline drivers, VWL": "wwl_drivers_vwl_na",
    "row decoder":                 "decoder_na",
    "clock generator":             "clock_gen_na",
    "input latches":               "input_latches_na",
    "test multiplexers":           "test_mux_na",
}


def figures(folder, vdd):
    """The standby bench's own figures, then the split's, over the same window."""
    sequence = sequences.SEQUENCES["standby"]()
    names = [short for short, _ in sequences.saved("standby")]
    waves = load_wrdata(folder / "standby_waves.txt", names)
    core_post.standby(waves, sequence, vdd)

    split = load_wrdata(folder / "breakdown_waves.txt", [short for short, _ in VECTORS])
    stop = sequence.end_ns() * 1e-9
    start = stop - 200e-9
    currents = {short: average(split["time"], split[short], start, stop)
                for short, _ in VECTORS}
    currents["vdda"] = -average(waves["time"], waves["i_vdda"], start, stop)
    currents["vwl"] = -average(waves["time"], waves["i_vwl"], start, stop)
    vdd_pin = -average(waves["time"], waves["i_vdd"], start, stop)

    blocks, pins = block_currents(currents)
    for label, value in blocks.items():
        core_post.figure(FIGURE_NAMES[label], value * 1e9)
    # the block sources against the macro's own VDD source
    core_post.figure("vdd_split_error_pct", 100 * (pins["VDD"] - vdd_pin) / vdd_pin)
    core_post.figure("periphery_na", 1e9 * (pins["VDD"] + pins["VWL"]
                                            - currents["vcell_rbl"]
                                            - currents["vcell_wbl"] - currents["vcell_wblb"]))
    core_post.figure("cells_na", 1e9 * (pins["VDDA"] + currents["vcell_rbl"]
                                        + currents["vcell_wbl"] + currents["vcell_wblb"]))


def read_figures(folder):
    post = folder / "post.log"
    if not post.is_file():
        raise BreakdownError(f"{folder}: no post.log")
    values = {}
    for line in post.read_text().splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BreakdownError(f"{post}: {line!r} is no figure") from error
    if "idd_na" not in values or "cells_vdda_na" not in values:
        raise BreakdownError(f"{folder}: post.log holds no breakdown")
    return values


def table(runs):
    """Markdown tables by supply pin and by block, one column a corner."""
    folders = {}
    for run in runs:
        bench = run / "spec" / "standby_split"
        if bench.is_dir():
            folders.update({path.name: path for path in bench.iterdir()
                            if (path / "post.log").is_file()})
    if not folders:
        raise BreakdownError(f"{' '.join(map(str, runs))}: no corner with a post.log")
    corners = sorted(folders, key=lambda name: (name != "ff_hot", name))
    values = {corner: read_figures(folders[corner]) for corner in corners}
    head = "| " + " | ".join(["Supply pin"] + [f"{corner} (nA)" for corner in corners]) + " |"
    rule = "|" + "|".join(["---"] + ["---:"] * len(corners)) + "|"
    lines = [head, rule]
    for label, name in (("VDD", "idd_periphery_na"), ("VDDA", "idd_array_na"),
                        ("VWL", "idd_vwl_na"), ("Total", "idd_na")):
        lines.append(f"| {label} | " + " | ".join(f"{values[c][name]:.1f}" for c in corners) + " |")
    lines.append("")
    lines.append("| " + " | ".join(["Block"] + [f"{corner} (nA)" for corner in corners]
                                   + [f"{corner} share" for corner in corners]) + " |")
    lines.append("|" + "|".join(["---"] + ["---:"] * 2 * len(corners)) + "|")
    for label, name in FIGURE_NAMES.items():
        row = [f"{values[c][name]:.1f}" for c in corners]
        row += [f"{100 * values[c][name] / values[c]['idd_na']:.1f} %" for c in corners]
        lines.append(f"| {label} | " + " | ".join(row) + " |")
    lines.append("| Sum of blocks | " + " | ".join(
        f"{sum(values[c][name] for name in FIGURE_NAMES.values()):.1f}" for c in corners)
        + " |" + " |" * len(corners))
    lines.append("")
    for corner in corners:
        corner_values = values[corner]
        lines.append(f"{corner}: cells {corner_values['cells_na']:.1f} nA, periphery "
                     f"{corner_values['periphery_na']:.1f} nA, "
                     f"{corner_values['leakage_per_bit_na']:.3f} nA a bit, block sources "
                     f"against the VDD source {corner_values['vdd_split_error_pct']:+.3f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Standby current by supply pin and block.")
    parser.add_argument("action", choices=["deck", "figures", "table"])
    parser.add_argument("folders", nargs="*", type=Path, default=[OUT],
                        help="deck: the folder to write; table: the run folders")
    options = parser.parse_args(argv)
    try:
        if options.action == "deck":
            config = write_deck(options.folders[0].resolve())
            print(config.relative_to(ROOT))
        elif options.action == "figures":
            folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
            if not folder or not vdd:
                raise BreakdownError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
            figures(Path(folder), float(vdd))
        else:
            print(table(options.folders))
    except (BreakdownError, WaveError, OSError) as error:
        print(f"standby_breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
