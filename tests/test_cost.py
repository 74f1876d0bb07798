# ---------------------------------------------------------------------------
# test_cost.py  -  iteration and analysis-time report of the runs
# ---------------------------------------------------------------------------

import pytest

from meas import cost

LOG = """Circuit: * run at tt
Total iterations = {iterations}

Transient iterations = 10
Transient timepoints = 5
Total analysis time (seconds) = {seconds}
"""


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def runs(tmp_path):
    write(tmp_path, "spec/march/tt/run.log", LOG.format(iterations=800, seconds=20.5))
    write(tmp_path, "spec/march/ss_cold/run.log", LOG.format(iterations=900, seconds=30.0))
    write(tmp_path, "spec/access/tt/run.log", LOG.format(iterations=300, seconds=7.0))
    write(tmp_path, "spec/access/tt/post.log", "access tt: clk_to_q_ns=1.0\n")
    write(tmp_path, "spec/model/tt/core/run.log", LOG.format(iterations=200, seconds=4.0))
    write(tmp_path, "spec/model/tt/read/run.log", "Total analysis time (seconds) = 1.5\n")
    write(tmp_path, "faults/slip/run/spec/march/ff_hot/run.log",
          LOG.format(iterations=1000, seconds=9.2))
    return tmp_path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_sums_each_bench(runs):
    benches = cost.collect([runs])
    assert benches["march"].runs == 2
    assert benches["march"].iterations == 1700
    assert benches["march"].seconds == pytest.approx(50.5)
    assert benches["access"].iterations == 300


def test_longest_run_in_both_orders(runs):
    benches = cost.collect([runs])
    assert benches["march"].longest[0] == 900
    write(runs, "spec/march/aa_first/run.log", LOG.format(iterations=950, seconds=1.0))
    assert cost.collect([runs])["march"].longest[0] == 950


def test_faults_and_command_core_runs_apart(runs):
    benches = cost.collect([runs])
    assert benches["march (fault slip)"].iterations == 1000
    assert benches["model core"].iterations == 200
    text = cost.table(benches)
    full = next(line for line in text.splitlines() if line.startswith("full-core runs"))
    assert full.split()[2:5] == ["5", "3200", "71"]
    assert "longest run: 1000 iterations" in text


def test_log_without_iterations_is_not_a_zero(runs):
    benches = cost.collect([runs])
    assert benches["model"].uncounted == 1
    assert "not logged" in cost.table(benches)
    assert "1 runs print no iteration count" in cost.table(benches)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.collect([tmp_path / "none"])


def test_folder_without_logs_fails(tmp_path):
    write(tmp_path, "spec/access/tt/post.log", "nothing here\n")
    with pytest.raises(cost.CostError):
        cost.collect([tmp_path])


def test_garbled_line_fails(tmp_path):
    write(tmp_path, "spec/access/tt/run.log", "Total analysis time (seconds) = fast\n")
    with pytest.raises(cost.CostError):
        cost.collect([tmp_path])
    write(tmp_path, "spec/access/tt/run.log",
          "Total iterations = many\nTotal analysis time (seconds) = 1.0\n")
    with pytest.raises(cost.CostError):
        cost.collect([tmp_path])
