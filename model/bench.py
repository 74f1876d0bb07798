# ---------------------------------------------------------------------------
# bench.py  -  model figures and full-core access at one corner
# ---------------------------------------------------------------------------
"""Run as `python3 -m model.bench [--blocks]` from the project root, with
signoff's SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
--blocks runs the block benches and the equations only, without the
full-core deck."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas.waves import WaveError, crossing, load_wrdata, settle_time
from model import core, decks, equations, spice
from model.decks import DeckError
from model.equations import ModelError
from model.spice import SimulationError

WORKERS = 2
# bitline capacitance is taken from just below the precharge level down to the trip
CAPACITANCE_TOP = 0.02


def crossing_level(forced, response, level):
    """Forced level at which a falling response first passes level."""
    below = np.nonzero(response < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise WaveError(f"response never falls through {level:.3g} V inside the sweep")
    index = below[0]
    x0, x1, y0, y1 = forced[index - 1], forced[index], response[index - 1], response[index]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# ---------------------------------------------------------------------------
# Block benches
# ---------------------------------------------------------------------------

class Blocks:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.text = netlist.read_text()
        self.joint = decks.column_joint(self.text)
        self.standard_cells = spice.kit_file(spice.STANDARD_CELLS)
        self.values = {}

    def run(self, name, deck):
        return spice.run(deck, self.folder / name)

    def sense_trips(self, name, header, copies):
        self.run(name, decks.sense_deck(header, self.netlist, self.vdd, copies))
        names = [f"sn{copy}" for copy in range(copies)]
        sweep = load_wrdata(self.folder / name / "sense.txt", names)
        trips = []
        for sense in names:
            forced = sweep["time"]          # wrdata's first column is the swept source
            if sweep[sense][0] < 0.9 * self.vdd or sweep[sense][-1] > 0.1 * self.vdd:
                raise WaveError(f"{name}: {sense} does not swing rail to rail")
            trips.append(crossing_level(forced, sweep[sense], self.vdd / 2))
        return trips

    def sense(self):
        [self.values["v_trip"]] = self.sense_trips("sense", self.header, 1)
        mismatch = self.folder / "sense_samples_header.spice"
        self.folder.mkdir(parents=True, exist_ok=True)
        mismatch.write_text(decks.mismatch_header(self.header.read_text()))
        samples = self.sense_trips("sense_samples", mismatch, decks.SENSE_SAMPLES)
        self.values["v_trip_sigma"] = float(np.std(samples, ddof=1))
        self.values["v_trip_mean"] = float(np.mean(samples))

    def capacitance(self):
        start = 2.0
        currents = decks.PROBE_CURRENTS
        self.run("capacitance", decks.capacitance_deck(self.header, self.netlist,
                                                       self.standard_cells, self.joint, currents,
                                                       start_ns=start))
        names = [name for index in range(len(currents)) for name in (f"rbl{index}", f"q{index}")]
        waves = load_wrdata(self.folder / "capacitance" / "column.txt", names)
        time = waves["time"]

        # precharge level just before PRE_N rises
        v_pre = float(np.interp((start - 0.6) * 1e-9, time, waves["rbl0"]))
        top = v_pre - CAPACITANCE_TOP * self.vdd
        bottom = self.values["v_trip"]
        rates = []
        for index in range(len(currents)):
            upper = crossing(time, waves[f"rbl{index}"], top, False, start * 1e-9)
            lower = crossing(time, waves[f"rbl{index}"], bottom, False, upper)
            rates.append((top - bottom) / (lower - upper))
        if not rates[1] > rates[0] > 0:
            raise WaveError(f"discharge rates {rates} do not rise with the current")

        # two currents cancel the keeper and leakage currents on RBL
        c_rbl = (currents[1] - currents[0]) / (rates[1] - rates[0])
        self.values.update(v_pre=v_pre, c_rbl=c_rbl, i_other=currents[0] - c_rbl * rates[0],
                           rbl_wire=decks.wire_capacitance(self.text, "rbl"))

    def cell(self):
        log = self.run("cell", decks.cell_deck(self.header, self.netlist, self.values["v_pre"]))
        found = spice.results(log, ["iread", "ileak", "ihold", "qread", "qhold", "qleak"])
        for node in ("qread", "qhold", "qleak"):
            if found[node] < 0.9 * self.vdd:
                raise SimulationError(f"cell bench: {node} at {found[node]:.3f} V, not holding")
        self.values.update(i_read=found["iread"], i_leak15=found["ileak"], i_hold=found["ihold"])

    def output(self):
        """Sense trip to the last Q band, in a read of 0 from the extracted column."""
        start = 2.0
        # the ramp's 10 to 90 % time is the wordline bench's
        edge = self.values["rwl_rise"] / 0.8 * 1e9
        self.run("read", decks.read_deck(self.header, self.netlist, self.standard_cells,
                                         self.joint, edge, start_ns=start))
        waves = load_wrdata(self.folder / "read" / "column.txt", ["rbl0", "q0"])
        time = waves["time"]
        if waves["q0"][time < start * 1e-9][-1] < 0.9 * self.vdd:
            raise WaveError("read bench: Q does not start at 1")
        trip = crossing(time, waves["rbl0"], self.values["v_trip"], False, start * 1e-9)
        settled = settle_time(time, waves["q0"], trip, time[-1], 0.0, self.vdd)
        self.values["t_out"] = settled - trip

    def wordline(self):
        rwl = decks.wire_capacitance(self.text, "rwl0")
        rclk = decks.wire_capacitance(self.text, "rclk")
        log = self.run("wordline", decks.wordline_deck(self.header, self.netlist,
                                                       self.standard_cells, self.vdd, rwl, rclk))
        found = spice.results(log, ["twl", "trise"])
        self.values.update(t_wl=found["twl"], rwl_rise=found["trise"])

    def measure(self):
        self.sense()
        self.capacitance()
        self.cell()
        self.wordline()
        self.output()
        return self.values


def simulate_core(folder, header, netlist, vdd, flat):
    log = spice.run(core.deck(header, netlist, spice.kit_file(spice.STANDARD_CELLS), flat),
                    folder / "core")
    worst, delays, read_zero = core.clock_to_q(folder / "core", vdd)
    return worst, delays, read_zero, spice.cpu_seconds(log)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(values, simulated=None):
    """Every printed figure, in its printed unit, in print order."""
    parameters = equations.Parameters(**{name: values[name] for name in (
        "t_wl", "c_rbl", "v_pre", "v_trip", "v_trip_sigma", "i_read", "i_leak15",
        "i_hold", "t_out")})
    printed = equations.to_figures(parameters)
    printed.update(rbl_wire_ff=values["rbl_wire"] * 1e15,
                   rbl_other_ua=values["i_other"] * 1e6,
                   v_trip_mean_mv=values["v_trip_mean"] * 1e3,
                   rwl_rise_ps=values["rwl_rise"] * 1e12)

    wordline, bitline, output = equations.access_terms(parameters)
    model = equations.access_time(parameters)
    printed.update(term_wl_ns=wordline * 1e9, term_bitline_ns=bitline * 1e9,
                   term_out_ns=output * 1e9, model_access_ns=model * 1e9,
                   droop_50ns_mv=equations.droop(parameters) * 1e3,
                   sense_margin_mv=equations.sense_margin(parameters) * 1e3,
                   read_one_holds=int(equations.read_one_holds(parameters)))
    if simulated is not None:
        printed.update(sim_access_ns=simulated * 1e9,
                       access_error_pct=equations.error_pct(model, simulated))
    return printed


def environment():
    folder, header, netlist, vdd = spice.signoff_environment()
    return folder / "model", header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures at the corner signoff gives.")
    parser.add_argument("--blocks", action="store_true", help="block benches and equations only")
    options = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = environment()
        blocks = Blocks(folder, header, netlist, vdd)
        notes = []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            full = None
            if not options.blocks:
                full = pool.submit(simulate_core, folder, header, netlist, vdd,
                                   blocks.joint == "_")
            values = pool.submit(blocks.measure).result()
            simulated = None
            if full is not None:
                simulated, delays, read_zero, core_cpu = full.result()
                notes += [f"core read {cycle} of word {word}: clock to last Q {delay * 1e9:.4f} ns"
                          for cycle, word, delay in delays]
                notes.append(core.steps_of_read(read_zero, values["v_trip"], delays[-1][2]))
        printed = figures(values, simulated)
        if full is not None:
            printed["core_cpu_s"] = core_cpu
    except (SimulationError, DeckError, WaveError, ModelError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    printed["cpu_s"] = usage.ru_utime + usage.ru_stime

    # figures only once every run has passed, so a failed run prints none
    for note in notes:
        print(f"# {note}")
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    spice.write_point(folder, printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
