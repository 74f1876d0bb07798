# ---------------------------------------------------------------------------
# decks.py  -  block decks of the read-access model
# ---------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16
UNSELECTED = ROWS - 1
SENSE_SAMPLES = 16
SENSE_SEED = 11
# Two discharge currents for the read-bitline capacitance, A. At 10 uA the
# sense keeper held RBL above the trip at 1.4 V and -40 C.
PROBE_CURRENTS = (20e-6, 40e-6)
Q_WIRE = "10f"


class DeckError(Exception):
    """A netlist that the model's decks cannot be built on."""


# ---------------------------------------------------------------------------
# Netlist facts
# ---------------------------------------------------------------------------

def subcircuit(netlist, name):
    """Body lines of one .subckt, with + continuations joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not inside:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
                inside = True
            continue
        if line.lower().startswith(".ends"):
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    raise DeckError(f"no subcircuit {name} in the netlist")


def column_joint(netlist):
    """'_' for a flat extracted column, '.' for the schematic with bitcell instances."""
    body = subcircuit(netlist, "column")
    cells = [line for line in body if line[0] in "xX" and line.split()[-1].lower() == "bitcell"]
    if len(cells) == ROWS:
        return "."
    if cells:
        raise DeckError(f"column holds {len(cells)} bitcell instances, expected {ROWS} or none")
    if not any(line.split()[0].lower().startswith("x") and "xcell0_q" in line.lower()
               for line in body):
        raise DeckError("flat column has no node xcell0_q")
    return "_"


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(word):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)f?", word.lower())
    if not match:
        raise DeckError(f"not a capacitance: {word}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def array_wire(net, array=ROOT / "spice" / "array.spice"):
    """Value of the cparasitic that the array hangs on one of its nets, as written."""
    for line in array.read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[1].lower() == net.lower() and words[3] == "cparasitic":
            match = re.fullmatch(r"c=(\S+)", words[4])
            if match:
                return match.group(1)
    raise DeckError(f"no cparasitic on {net} in {array}")


def wire_capacitance(netlist, net):
    """Extracted wiring capacitance on one net of the column, F (0 for the schematic)."""
    total = 0.0
    for line in subcircuit(netlist, "column"):
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4:
            if net.lower() in (words[1].lower(), words[2].lower()):
                total += farads(words[3])
    return total


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

RULE = "* " + "-" * 75


def opening(title, header, netlist, standard_cells=None):
    lines = [title, RULE, f"* {title}", RULE, "",
             f".include {header}", f".include {netlist}"]
    if standard_cells:
        lines.append(f".include {standard_cells}")
    return lines + [""]


def control(commands):
    return (["", ".control", "set num_threads=1"] + commands
            + ["rusage totiter", "rusage time", ".endc", "", ".end", ""])


def held(cell, joint, one, vdd="{vdd}"):
    """Storage levels of one bit cell as .ic terms."""
    q, qb = (vdd, "0") if one else ("0", vdd)
    return [f"v({cell}{joint}q)={q}", f"v({cell}{joint}qb)={qb}"]


def continued(head, terms, per_line=4):
    lines = [head + " " + " ".join(terms[:per_line])]
    for start in range(per_line, len(terms), per_line):
        lines.append("+ " + " ".join(terms[start:start + per_line]))
    return lines


# ---------------------------------------------------------------------------
# Bit cell: read current and leakage
# ---------------------------------------------------------------------------

def cell_deck(header, netlist, v_pre):
    """Read stack current, 15 unselected cells at 0 and a selected cell at 1, on RBL."""
    lines = opening("model cell bench", header, netlist)
    lines += ["vdd vdd 0 {vdd}", "",
              "* selected cell holding 0, RWL and RBL at the supply",
              "xread 0 vdd vdd vdd rbl_read vdd 0 bitcell",
              "vread rbl_read 0 {vdd}", "",
              "* unselected cells holding 0, RBL at the precharge level",
              f"vleak rbl_leak 0 {v_pre:.6f}"]
    nodes = held("xread", ".", False)
    for row in range(UNSELECTED):
        lines.append(f"xleak{row} 0 0 vdd vdd rbl_leak vdd 0 bitcell")
        nodes += held(f"xleak{row}", ".", False)
    lines += ["", "* selected cell holding 1",
              "xhold 0 vdd vdd vdd rbl_hold vdd 0 bitcell",
              f"vhold rbl_hold 0 {v_pre:.6f}"]
    nodes += held("xhold", ".", True)
    lines += [""] + continued(".nodeset", nodes)
    lines += control(["op",
                      "let iread = -i(vread)", "let ileak = -i(vleak)", "let ihold = -i(vhold)",
                      "let qread = v(xread.qb)", "let qhold = v(xhold.q)",
                      "let qleak = v(xleak0.qb)"]
                     + [f'echo "result {name} $&{name}"'
                        for name in ("iread", "ileak", "ihold", "qread", "qhold", "qleak")])
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sense inverter trip
# ---------------------------------------------------------------------------

def mismatch_header(header_text, seed=SENSE_SEED):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text, count = re.subn(r"(cornerMOS[lh]v\.lib\s+mos_(?:tt|ss|ff|sf|fs))\s*$", r"\1_mismatch",
                          header_text, flags=re.M)
    if count != 2:
        raise DeckError("header has no MOS corner sections to switch to mismatch")
    text, count = re.subn(r"^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        text += f"\n.option seed={seed}\n"
    return text


def sense_deck(header, netlist, vdd, copies):
    """DC sweep of RBL into copies of the sense latch, each with its own draw."""
    lines = opening("model sense bench", header, netlist)
    lines += ["vdd vdd 0 {vdd}", "vrbl rbl 0 0", ""]
    for copy in range(copies):
        lines.append(f"xsense{copy} rbl vdd q{copy} vdd 0 sense_latch")
    vectors = " ".join(f"v(xsense{copy}.sn)" for copy in range(copies))
    lines += control([f"dc vrbl 0 {vdd:.6f} 2m",
                      f"wrdata sense.txt {vectors}"])
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Clock to read wordline
# ---------------------------------------------------------------------------

def wordline_deck(header, netlist, standard_cells, vdd, rwl_wire, rclk_wire):
    """CLK through the kit buffer, clock_gen, RCLK loads and one selected wl_driver."""
    lines = opening("model wordline bench", header, netlist, standard_cells)
    lines += ["vdd    vdd    0 {vdd}", "vbench vbench 0 {vdd}", "",
              "vclk clk_pin 0 pwl(0n 0 2n 0 2.1n {vdd})",
              "xbuf_clk clk clk_pin vbench 0 sg13g2_buf_8",
              "xclock clk 0 pre_n rclk wclk pu_n lclk vdd 0 clock_gen", "",
              "* row 0 selected, the other drivers load RCLK and WCLK",
              "xrow0 vdd rclk wclk rwl0 wwl0 vdd vdd 0 wl_driver"]
    for row in range(1, ROWS):
        lines.append(f"xrow{row} 0 rclk wclk rwl{row} wwl{row} vdd vdd 0 wl_driver")
    lines += ["", "* every column's sense latch on RCLK, and its read gate on RWL0"]
    for column in range(COLUMNS):
        lines.append(f"xsense{column} vdd rclk q{column} vdd 0 sense_latch")
    nodes = []
    for column in range(COLUMNS):
        lines.append(f"xcell{column} 0 rwl0 vdd vdd vdd vdd 0 bitcell")
        nodes += held(f"xcell{column}", ".", False)
    lines += ["", "* extracted column wiring 16 times, and the array's own RCLK wire",
              f"crwl0 rwl0 0 {COLUMNS * rwl_wire:.6e}",
              f"crclk rclk 0 {COLUMNS * rclk_wire:.6e}",
              f"xwire_rclk rclk 0 cparasitic c={array_wire('RCLK')}", ""]
    lines += continued(".ic", nodes)
    lines += ["", ".options method=gear"]
    lines += control(["tran 5p 16n 0 20p",
                      f"meas tran tclk when v(clk)={vdd / 2:.6f} rise=1",
                      f"meas tran trwl when v(rwl0)={vdd / 2:.6f} rise=1",
                      f"meas tran tlow when v(rwl0)={0.1 * vdd:.6f} rise=1",
                      f"meas tran thigh when v(rwl0)={0.9 * vdd:.6f} rise=1",
                      "let twl = trwl - tclk",
                      "let trise = thigh - tlow",
                      'echo "result twl $&twl"',
                      'echo "result trise $&trise"'])
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Extracted column: bitline capacitance and sense delay
# ---------------------------------------------------------------------------

def column_instance(name, joint, q_net, rwl0="0"):
    wwl = " ".join("0" for _ in range(ROWS))
    rwl = " ".join([rwl0] + ["0"] * (ROWS - 1))
    lines = [f"{name} {wwl}", f"+ {rwl}",
             f"+ pre_n 0 0 rclk 0 {q_net} vdd vdda 0 column"]
    nodes = []
    for row in range(ROWS):
        nodes += held(f"{name}.xcell{row}", joint, False)
    return lines, nodes


def column_supplies(off):
    """Supplies, RCLK high, and the precharge turning off at off ns."""
    return ["vdd    vdd    0 {vdd}", "vdda   vdda   0 {vdd}", "vbench vbench 0 {vdd}",
            "vrclk  rclk   0 {vdd}",
            f"vpre_n pre_n  0 pwl(0n 0 {off:.4f}n 0 {off + 0.1:.4f}n {{vdd}})", ""]


def output_load(index):
    return [f"xload{index} qload{index} q{index} vbench 0 sg13g2_inv_1",
            f"xwire{index} q{index} 0 cparasitic c={Q_WIRE}", ""]


def column_end(nodes, vectors, stop_ns):
    lines = continued(".ic", nodes)
    lines += ["", ".options method=gear"]
    lines += control([f"tran 5p {stop_ns:.4f}n 0 20p",
                      f"wrdata column.txt {' '.join(vectors)}"])
    return lines


def capacitance_deck(header, netlist, standard_cells, joint, currents, start_ns=2.0,
                     length_ns=6.0):
    """Copies of the extracted column, each RBL discharged by its own current.

    Every cell holds 0, every wordline is low, RCLK is high and the
    precharge turns off 0.5 ns before the currents start at start_ns. The
    currents ease off near 0 V so that RBL never drives a junction forward.
    """
    lines = opening("model capacitance bench", header, netlist, standard_cells)
    lines += column_supplies(start_ns - 0.5)
    nodes, vectors = [], []
    for index, current in enumerate(currents):
        name = f"xcol{index}"
        instance, held_nodes = column_instance(name, joint, f"q{index}")
        lines += instance
        nodes += held_nodes
        lines += [f"vset{index} set{index} 0 pwl(0n 0 {start_ns:.4f}n 0 "
                  f"{start_ns + 0.05:.4f}n {current:.6e})",
                  f"bsink{index} {name}.rbl 0 i = v(set{index}) * "
                  f"tanh(max(v({name}.rbl), 0) / 0.1)"]
        lines += output_load(index)
        vectors += [f"v({name}.rbl)", f"v(q{index})"]
    lines += column_end(nodes, vectors, start_ns + length_ns)
    return "\n".join(lines)


def read_deck(header, netlist, standard_cells, joint, edge_ns, start_ns=2.0, length_ns=16.0):
    """A read of 0 from row 0 of the extracted column, RWL0 ramping up from start_ns."""
    lines = opening("model read bench", header, netlist, standard_cells)
    lines += column_supplies(start_ns - 0.5)
    lines.append(f"vrwl0 rwl0 0 pwl(0n 0 {start_ns:.4f}n 0 {start_ns + edge_ns:.4f}n {{vdd}})")
    instance, nodes = column_instance("xcol0", joint, "q0", "rwl0")
    lines += instance + output_load(0)
    lines += column_end(nodes, ["v(xcol0.rbl)", "v(q0)"], start_ns + length_ns)
    return "\n".join(lines)
