# ---------------------------------------------------------------------------
# test_model.py  -  known answers of the read-access model
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import sequences
from model import decks, equations, shmoo
from model.bench import crossing_level
from model.equations import ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent

# 40 fF from 1.2 V to 0.6 V at 48 uA takes 0.5 ns
NOMINAL = dict(t_wl=0.3e-9, c_rbl=40e-15, v_pre=1.2, v_trip=0.6, v_trip_sigma=5e-3,
               i_read=48e-6, i_leak15=0.0, i_hold=0.0, t_out=0.5e-9)


def parameters(**changes):
    return Parameters(**dict(NOMINAL, **changes))


# ---------------------------------------------------------------------------
# Access
# ---------------------------------------------------------------------------

def test_bitline_term():
    assert equations.bitline_time(parameters()) == pytest.approx(0.5e-9, rel=1e-9)


def test_access_is_the_sum_of_its_terms():
    wordline, bitline, output = equations.access_terms(parameters())
    assert (wordline, bitline, output) == pytest.approx((0.3e-9, 0.5e-9, 0.5e-9), rel=1e-9)
    assert equations.access_time(parameters()) == pytest.approx(1.3e-9, rel=1e-9)


def test_leakage_is_taken_from_the_read_current():
    # 48 uA less 8 uA leaves 40 uA, so 0.6 ns; an added leakage would give 0.43 ns
    assert equations.bitline_time(parameters(i_leak15=8e-6)) == pytest.approx(0.6e-9, rel=1e-9)


def test_bitline_term_scales_with_swing_and_capacitance():
    assert equations.bitline_time(parameters(c_rbl=80e-15)) == pytest.approx(1.0e-9, rel=1e-9)
    assert equations.bitline_time(parameters(v_trip=0.9)) == pytest.approx(0.25e-9, rel=1e-9)
    assert equations.bitline_time(parameters(i_read=96e-6)) == pytest.approx(0.25e-9, rel=1e-9)


def test_error_is_taken_against_the_simulation():
    assert equations.error_pct(1.15e-9, 1.0e-9) == pytest.approx(15.0)
    assert equations.error_pct(0.85e-9, 1.0e-9) == pytest.approx(15.0)
    assert equations.error_pct(1.0e-9, 2.0e-9) == pytest.approx(50.0)


# ---------------------------------------------------------------------------
# Read of 1 under leakage
# ---------------------------------------------------------------------------

def test_droop_counts_all_sixteen_cells():
    # 15 nA and 1 nA for 50 ns on 40 fF is 20 mV
    p = parameters(i_leak15=15e-9, i_hold=1e-9)
    assert equations.droop(p) == pytest.approx(20e-3, rel=1e-9)
    assert equations.droop(p, 25e-9) == pytest.approx(10e-3, rel=1e-9)


def test_sense_margin_takes_three_sigma():
    assert equations.sense_margin(parameters()) == pytest.approx(0.585, rel=1e-9)


def test_read_of_one_fails_at_the_margin():
    # 0.585 V on 40 fF in 50 ns needs 468 nA
    assert equations.read_one_holds(parameters(i_leak15=460e-9))
    assert not equations.read_one_holds(parameters(i_leak15=470e-9))
    assert not equations.read_one_holds(parameters(i_leak15=460e-9, i_hold=10e-9))


def test_pass_needs_both_access_and_read_of_one():
    assert equations.passes(parameters())
    assert equations.passes(parameters(t_out=4.1e-9))
    assert not equations.passes(parameters(t_out=4.3e-9))
    assert not equations.passes(parameters(i_leak15=1e-6))


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    dict(t_wl="0.3"), dict(c_rbl=None), dict(v_trip=math.nan), dict(i_read=math.inf),
    dict(c_rbl=-40e-15), dict(i_read=0.0), dict(v_trip=1.3), dict(i_leak15=-1e-9),
    dict(i_leak15=48e-6), dict(v_trip_sigma=-1e-3), dict(t_out=True),
])
def test_bad_parameter_is_refused(changes):
    with pytest.raises(ModelError):
        parameters(**changes)


def test_bad_simulated_access_is_refused():
    for simulated in (0.0, -1e-9, math.nan, None):
        with pytest.raises(ModelError):
            equations.error_pct(1e-9, simulated)


def test_figures_round_trip():
    printed = "\n".join(f"{name} = {value:.6g}"
                        for name, value in equations.to_figures(parameters()).items())
    figures = equations.parse_figures("# comment\n" + printed)
    again = equations.to_figures(equations.from_figures(figures))
    assert again == pytest.approx(equations.to_figures(parameters()), rel=1e-9)


def test_missing_figure_is_refused():
    figures = equations.to_figures(parameters())
    del figures["c_rbl_ff"]
    with pytest.raises(ModelError, match="c_rbl_ff"):
        equations.from_figures(figures)


@pytest.mark.parametrize("text", ["c_rbl_ff = 3x7", "c_rbl_ff = nan", "c_rbl_ff 37",
                                  "c_rbl_ff = 37 fF", "c_rbl_ff ="])
def test_garbled_figure_line_is_refused(text):
    with pytest.raises(ModelError):
        equations.parse_figures("t_wl_ns = 0.3\n" + text)


# ---------------------------------------------------------------------------
# Netlist and sweep helpers
# ---------------------------------------------------------------------------

FLAT = """\
.subckt column RWL0 RCLK VSS
X1 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
Cw1 RWL0 rbl 0.4f
Cw2 RWL0 VSS 7.5e-16
Cw3 RCLK VSS 1e-15
.ends column
"""

SCHEMATIC = ".subckt column RWL0 RCLK VSS\n" + "".join(
    f"xcell{row} 0 RWL{row} WBL WBLB RBL VDDA VSS bitcell\n" for row in range(16)) + ".ends\n"


def test_flat_and_schematic_columns_are_told_apart():
    assert decks.column_joint(FLAT) == "_"
    assert decks.column_joint(SCHEMATIC) == "."
    with pytest.raises(decks.DeckError):
        decks.column_joint(".subckt other a\n.ends\n")


def test_wire_capacitance_sums_every_capacitor_on_the_net():
    assert decks.wire_capacitance(FLAT, "rwl0") == pytest.approx(1.15e-15, rel=1e-9)
    assert decks.wire_capacitance(FLAT, "rbl") == pytest.approx(0.4e-15, rel=1e-9)
    assert decks.wire_capacitance(SCHEMATIC, "rwl0") == 0.0


def test_array_wire_is_read_as_written(tmp_path):
    array = tmp_path / "array.spice"
    array.write_text("xwire_pre_n PRE_N VSS cparasitic c=12f\nxwire_rclk RCLK VSS cparasitic c=9f\n")
    assert decks.array_wire("RCLK", array) == "9f"
    with pytest.raises(decks.DeckError):
        decks.array_wire("WCLK", array)


def test_mismatch_header_switches_both_mos_sections():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerRES.lib res_wcs\n.option seed=1\n.temp -40\n")
    switched = decks.mismatch_header(header, seed=5)
    assert "cornerMOSlv.lib mos_ss_mismatch" in switched
    assert "cornerMOShv.lib mos_ss_mismatch" in switched
    assert "res_wcs\n" in switched and ".option seed=5" in switched
    with pytest.raises(decks.DeckError):
        decks.mismatch_header(".lib /kit/nokit.lib mos_tt\n")


def test_trip_level_of_a_falling_response():
    forced = np.linspace(0.0, 1.2, 121)
    response = np.clip(1.2 - 4.0 * (forced - 0.5), 0.0, 1.2)
    assert crossing_level(forced, response, 0.6) == pytest.approx(0.65, abs=1e-9)


def test_bench_without_signoff_fails_and_prints_no_figure():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# ---------------------------------------------------------------------------
# Shmoo edge and access checks
# ---------------------------------------------------------------------------

def test_edge_is_the_lowest_supply_of_the_unbroken_pass_region():
    supplies = [0.6, 0.7, 0.8, 0.9, 1.4]
    verdicts = dict(zip(supplies, [False, False, True, True, True]))
    assert shmoo.edge(verdicts, supplies) == 0.8
    assert shmoo.edge(verdicts, list(reversed(supplies))) == 0.8

    # a pass below a failing supply does not lower the edge
    verdicts = dict(zip(supplies, [True, False, True, True, True]))
    assert shmoo.edge(verdicts, supplies) == 0.8
    assert shmoo.edge(dict.fromkeys(supplies, True), supplies) == 0.6
    assert shmoo.edge({**verdicts, 1.4: False}, supplies) is None


def test_access_run_passes_on_time_with_every_bit():
    reads = len(sequences.access().expected_reads()) * sequences.BITS
    assert shmoo.transistor_judge({"clk_to_q_ns": 4.9, "bits_right": reads})[2]
    assert not shmoo.transistor_judge({"clk_to_q_ns": 5.1, "bits_right": reads})[2]
    assert not shmoo.transistor_judge({"clk_to_q_ns": 4.9, "bits_right": reads - 1})[2]
    assert shmoo.transistor_judge("the deck of bench access exited with 1") == (None, 0, False)


@pytest.mark.parametrize("figures", [{"clk_to_q_ns": 1.0}, {"bits_right": 48},
                                     {"clk_to_q_ns": -1.0, "bits_right": 48},
                                     {"clk_to_q_ns": 1.0, "bits_right": 49}])
def test_garbled_access_figures_are_refused(figures):
    with pytest.raises(shmoo.ShmooError):
        shmoo.transistor_judge(figures)


def test_result_lines_are_keyed_by_process():
    output = ("access ss_cold temp=-40.0 vdd=0.85: clk_to_q_ns=4.2, bits_right=48\n"
              "access ff_hot temp=-40.0 vdd=0.65: the deck of bench access exited with 1\n"
              "Not a sign-off.\n")
    points = shmoo.parse_results(output, "access", {"ss_cold": "ss", "ff_hot": "ff"})
    assert points == {("ss", 0.85, -40.0): {"clk_to_q_ns": 4.2, "bits_right": 48.0},
                      ("ff", 0.65, -40.0): "the deck of bench access exited with 1"}
    with pytest.raises(shmoo.ShmooError):
        shmoo.parse_results(output.replace("ss_cold", "nokit"), "access", {"ff_hot": "ff"})
    with pytest.raises(shmoo.ShmooError):
        shmoo.parse_results("access ss_cold temp=-40.0 vdd=0.85: clk_to_q_ns=4.2x",
                            "access", {"ss_cold": "ss"})


def test_only_an_unsettled_read_counts_as_a_failing_point(tmp_path):
    line = "model_blocks tt temp=-40.0 vdd=0.6: the command of bench model_blocks exited with 1: "
    unsettled = line + "model.bench: not settled to 0 V by 1.8e-08 s; see command.log\n"
    key = ("tt", 0.6, -40.0)
    assert shmoo.collect(tmp_path, "model_blocks", [key], unsettled) == {key: None}
    assert shmoo.judge(None) == (None, None, False)
    with pytest.raises(shmoo.ShmooError):
        shmoo.collect(tmp_path, "model_blocks", [key], line + "model.bench: ngspice exited\n")
