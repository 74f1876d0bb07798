# ---------------------------------------------------------------------------
# sequences.py  -  cycle schedules of the full-core benches
# ---------------------------------------------------------------------------
"""Cycle lists and saved vectors shared by the deck generator and the post
scripts.

A cycle starts with CLK low for its low time (LOW_NS unless it sets one),
then CLK is high for its high time.
Inputs change at the CLK fall that opens the cycle, or, where a cycle sets
early_ns, that many ns after the CLK rise of the cycle before it.
"""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
LOW_NS = 10.0
HIGH_NS = 10.0
EDGE_NS = 0.1
SAMPLE_BEFORE_NS = 0.1


# the starting state is checked this long after the run begins, CLK still low
START_CHECK_NS = 5.0


@dataclass
class Cycle:
    op: str                    # "read" or "write"
    address: int
    data: int = 0              # written word
    high_ns: float = HIGH_NS
    low_ns: float = LOW_NS
    early_ns: float = None     # inputs change this long after the previous rise
    check: bool = True         # a read compared with the expected word


@dataclass
class Sequence:
    name: str
    cycles: list
    initial: dict = field(default_factory=dict)   # word contents set by .ic
    standby_ns: float = 0.0                       # CLK held low after the last cycle
    stop_ns: float = None                         # earlier end, where no figure needs more

    def starts(self):
        """Start time of each cycle (its opening CLK fall), ns."""
        times, now = [], 0.0
        for cycle in self.cycles:
            times.append(now)
            now += cycle.low_ns + cycle.high_ns
        return times

    def end_ns(self):
        if self.stop_ns is not None:
            return self.stop_ns
        starts = self.starts()
        last = self.cycles[-1]
        return starts[-1] + last.low_ns + last.high_ns + self.standby_ns

    def rises(self):
        return [start + cycle.low_ns for start, cycle in zip(self.starts(), self.cycles)]

    def expected_reads(self, unchecked=False):
        """(cycle index, word, sample time in ns) of each checked read.

        The output latch holds a read word until the next read, so a read is
        sampled just before the next CLK rise, which checks the held data too.
        """
        memory = {word: self.initial.get(word, 0) for word in range(WORDS)}
        rises = self.rises()
        reads = []
        for index, cycle in enumerate(self.cycles):
            if cycle.op == "write":
                memory[cycle.address] = cycle.data
                continue
            if index + 1 < len(self.cycles):
                sample = rises[index + 1] - SAMPLE_BEFORE_NS
            else:
                sample = self.end_ns() - SAMPLE_BEFORE_NS
            if cycle.check or unchecked:
                reads.append((index, memory[cycle.address], sample))
        return reads


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def readback():
    cycles = [Cycle("read", 0, check=False)]
    cycles += [Cycle("write", word, checkerboard(word)) for word in range(WORDS)]
    cycles += [Cycle("read", word) for word in range(WORDS)]
    cycles += [Cycle("write", word, checkerboard(word) ^ 0xFFFF) for word in range(WORDS)]
    cycles += [Cycle("read", word) for word in range(WORDS)]
    return Sequence("readback", cycles, standby_ns=LOW_NS)


def walking():
    # word i holds only bit i, so an aliased address or a crossed data bit shows
    cycles = [Cycle("read", 0, check=False)]
    cycles += [Cycle("write", word, 1 << word) for word in range(WORDS)]
    cycles += [Cycle("read", word) for word in range(WORDS)]
    initial = {word: 0xFFFF for word in range(WORDS)}
    return Sequence("walking", cycles, initial, standby_ns=LOW_NS)


def access():
    cycles = [Cycle("read", 1, check=False),
              Cycle("write", 0, 0xFFFF),
              Cycle("write", 15, 0x0000),
              Cycle("read", 0),
              Cycle("read", 15),
              Cycle("read", 0)]
    initial = {0: 0x0000, 15: 0xFFFF}
    return Sequence("access", cycles, initial, standby_ns=LOW_NS)


def write_hold():
    # The pins move to the next operation 2 ns after a write's CLK rise, well
    # inside the cycle, so new data and address wait at the closed latches.
    cycles = [Cycle("read", 0, check=False),
              Cycle("write", 3, 0x0000),
              Cycle("write", 12, 0xFFFF, early_ns=2.0),
              Cycle("read", 3),
              Cycle("read", 12),
              Cycle("write", 3, 0xFFFF),
              Cycle("write", 12, 0x0000, early_ns=2.0),
              Cycle("read", 3),
              Cycle("read", 12)]
    initial = {3: 0x5A5A, 12: 0xA5A5}
    return Sequence("write_hold", cycles, initial, standby_ns=LOW_NS)


def long_high():
    # a 1 read from word 0 while the 15 other cells of each column hold 0
    cycles = [Cycle("read", 1, check=False),
              Cycle("read", 0, high_ns=50.0),
              Cycle("read", 1)]
    initial = {0: 0xFFFF}
    return Sequence("long_high", cycles, initial, standby_ns=LOW_NS)


def standby():
    cycles = [Cycle("read", 0, check=False),
              Cycle("write", 5, 0xA5A5),
              Cycle("read", 5),
              Cycle("read", 0)]
    initial = {0: 0x3C3C}
    return Sequence("standby", cycles, initial, standby_ns=300.0)


def start():
    # every word different, so a node that an .ic line misses shows
    cycles = [Cycle("read", 0, check=False)]
    initial = {word: 0x5A5A ^ (0x1111 * word) for word in range(WORDS)}
    return Sequence("start", cycles, initial, stop_ns=START_CHECK_NS + 1.0)


# March C- run by the controller: TEST_EN rises in the first CLK low phase and
# START in the first high phase, so the first CLK fall starts the run. DONE
# rises at the CLK fall after the last operation, and the run stops one low
# phase later.
MARCH_OPERATIONS = 160
MARCH_WRITES = 80
MARCH_TEST_EN_NS = 2.0
MARCH_START_NS = LOW_NS + 2.0
MARCH_CYCLES = MARCH_OPERATIONS + 1


def march():
    cycles = [Cycle("read", 0, check=False) for _ in range(MARCH_CYCLES)]
    initial = {word: checkerboard(word) for word in range(WORDS)}
    return Sequence("march", cycles, initial, standby_ns=LOW_NS)


# Retention screen: VDDA falls to the retention level alone after the first
# cycle, stays there RETENTION_HOLD_NS, and is back RETENTION_SETTLE_NS before
# the reads of every word begin.
RETENTION_VDDA = 0.25
RETENTION_DROP_NS = 25.0
RETENTION_RAMP_NS = 10.0
RETENTION_HOLD_NS = 1000.0
RETENTION_SETTLE_NS = 50.0


def retention():
    restored = RETENTION_DROP_NS + 2 * RETENTION_RAMP_NS + RETENTION_HOLD_NS + RETENTION_SETTLE_NS
    first = Cycle("read", 0, check=False)
    cycles = [first, Cycle("read", 0, low_ns=restored - first.low_ns - first.high_ns)]
    cycles += [Cycle("read", word) for word in range(1, WORDS)]
    initial = {word: checkerboard(word) for word in range(WORDS)}
    return Sequence("retention", cycles, initial, standby_ns=LOW_NS)


def retention_vdda_points():
    """VDDA against time, ns and volts as PWL level expressions."""
    down = RETENTION_DROP_NS
    low = down + RETENTION_RAMP_NS
    up = low + RETENTION_HOLD_NS
    return [(0.0, "{vdd}"), (down, "{vdd}"), (low, f"{RETENTION_VDDA:g}"),
            (up, f"{RETENTION_VDDA:g}"), (up + RETENTION_RAMP_NS, "{vdd}")]


SEQUENCES = {factory.__name__: factory for factory in
             (readback, walking, access, write_hold, long_high, standby, start, march,
              retention)}


# Underdrive screen on the whole core: word 5 holds the boundary cell at the
# weak-cell threshold in bit 7, word 12 the boundary cell at the
# specification's write margin in bit 3, and word 9 is healthy. All three
# start at 0xAAAA and are written 0x5555 with the write wordlines at
# VWL = VDD - dV, so every bit flips, both boundary cells from 1 to 0 against
# their test devices, then they are read with VWL back at VDD. Word 5 is then
# written and read once more at VWL = VDD, which shows whether the normal mode
# alone would have written its boundary cell.
SCREEN_WEAK_WORD = 5
SCREEN_WEAK_BIT = 7
SCREEN_PASS_WORD = 12
SCREEN_PASS_BIT = 3
SCREEN_HEALTHY_WORD = 9
SCREEN_START = 0xAAAA
SCREEN_DATA = 0x5555
SCREEN_RAMP_NS = 1.0


def screen():
    words = (SCREEN_WEAK_WORD, SCREEN_HEALTHY_WORD, SCREEN_PASS_WORD)
    cycles = [Cycle("read", 0, check=False)]
    cycles += [Cycle("write", word, SCREEN_DATA) for word in words]
    cycles += [Cycle("read", word) for word in words]
    cycles += [Cycle("write", SCREEN_WEAK_WORD, SCREEN_DATA), Cycle("read", SCREEN_WEAK_WORD)]
    initial = {word: SCREEN_START for word in words}
    return Sequence("screen", cycles, initial, standby_ns=LOW_NS)


def screen_vwl_points(sequence, dv):
    """VWL at VDD - dV through the writes, back at VDD 2 ns into the first read."""
    first_read = next(index for index, cycle in enumerate(sequence.cycles)
                      if index > 0 and cycle.op == "read")
    back = sequence.starts()[first_read] + 2.0
    low = f"{{vdd-{dv:g}}}"
    return [(0.0, low), (back, low), (back + SCREEN_RAMP_NS, "{vdd}")]



def column_node(bit, instance, node, flat=True):
    """An inner node of column bit, by the flat extraction's or the schematic's name."""
    joint = "_" if flat else "."
    return f"xdut.xarray.xcolumn{bit}.{instance}{joint}{node}"


def state_nodes(initial, flat=True):
    """Every storage node and output latch: short name, net, starting level (0 or 1)."""
    nodes = []
    for word in range(WORDS):
        value = initial.get(word, 0)
        for bit in range(BITS):
            one = (value >> bit) & 1
            nodes.append((f"c{word}_{bit}_q", column_node(bit, f"xcell{word}", "q", flat), one))
            nodes.append((f"c{word}_{bit}_qb", column_node(bit, f"xcell{word}", "qb", flat), 1 - one))
    nodes += [(f"latch{bit}", column_node(bit, "xsense", "x", flat), 1) for bit in range(BITS)]
    return nodes

# inner nets saved beside the pins, for figures of their own: short name, net
PROBES = {
    "access": [("wwl0", "xdut.wwl0"), ("wwl15", "xdut.wwl15"), ("pu_n", "xdut.pu_n"),
               ("dl0", "xdut.dl0"), ("rwl0", "xdut.rwl0"), ("pre_n", "xdut.pre_n"),
               ("wbl0", "xdut.xarray.xcolumn0.wbl"), ("wblb0", "xdut.xarray.xcolumn0.wblb")],
    "readback": [(f"rbl{bit}", f"xdut.xarray.xcolumn{bit}.rbl") for bit in range(BITS)],
    "write_hold": [("wwl3", "xdut.wwl3"), ("wwl12", "xdut.wwl12"), ("dl0", "xdut.dl0"),
                   ("sel12", "xdut.sel12")],
    "long_high": [("rbl0", "xdut.xarray.xcolumn0.rbl"), ("rbl15", "xdut.xarray.xcolumn15.rbl")],
    "retention": [("vdda", "vdda")],
    "screen": [("vwl", "vwl"), ("wwl5", "xdut.wwl5")],
    "march": [(name, name) for name in
              ("test_en", "start", "ta0", "ta1", "ta2", "ta3", "twe", "td", "done", "fail")],
}


def saved(name, flat=True):
    """(short name, ngspice vector) of each vector a bench writes, in file order."""
    vectors = [("clk", "v(clk)")]
    vectors += [(f"q{bit}", f"v(q{bit})") for bit in range(BITS)]
    vectors += [("i_vdd", "i(vdd)"), ("i_vdda", "i(vdda)"), ("i_vwl", "i(vvwl)")]
    if name == "start":
        probes = [(short, net) for short, net, _ in state_nodes(start().initial, flat)]
    else:
        probes = PROBES.get(name, [])
    vectors += [(short, f"v({net})") for short, net in probes]
    return vectors
