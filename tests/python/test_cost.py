# ----------------------------------------------------------------------------
# test_cost.py  CPU time of a sign-off run by bench
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from chfilter import cost

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import run_cpu  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run(folder, name, seconds):
    """An ngspice log and the CPU line that run_cpu.py appends beside it."""
    write(folder / f"{name}.log", "Circuit: * run at tt\nNo. of Data Rows : 10\n")
    cpu = folder / "run_cpu.txt"
    previous = cpu.read_text() if cpu.exists() else ""
    write(cpu, previous + f"run_cpu_s = {seconds}\n")


@pytest.fixture
def signoff_folder(tmp_path):
    run(tmp_path / "spec/response/typical", "run", 120.5)
    run(tmp_path / "spec/response/slow_hot", "run", 200)
    write(tmp_path / "spec/edge/typical/command.log", "Circuit: quoted by the command\n")
    run(tmp_path / "spec/edge/typical/filter_code8", "filter_code8", 300)
    run(tmp_path / "spec/edge/typical/tap_cell1", "tap_cell1", 50.25)
    write(tmp_path / "spec/edge/typical/notes.log", "trim search, no simulation\n")
    run(tmp_path / "faults/c13_count_slip/spec/model/typical/tap_cell1", "tap_cell1", 40)
    return tmp_path


def test_groups_sum_their_runs(signoff_folder):
    table = cost.by_group(signoff_folder)
    assert table["response"] == (320.5, 2)
    assert table["edge"] == (350.25, 2)
    assert table["fault c13_count_slip"] == (40.0, 1)


def test_two_runs_in_one_folder_both_count(signoff_folder):
    run(signoff_folder / "spec/edge/typical/tap_cell1", "tap_cell1_again", 10)
    assert cost.by_group(signoff_folder)["edge"] == (360.25, 3)


def test_a_netgen_log_in_a_fault_run_is_not_a_simulation(signoff_folder):
    write(signoff_folder / "faults/c13_count_slip/run/cells/den_cell/netgen.log",
          "Contents of circuit 1:  Circuit: 'class4'\nCircuit class4 contains 0 device instances.\n")
    assert cost.by_group(signoff_folder)["fault c13_count_slip"] == (40.0, 1)


def test_report_orders_largest_first(signoff_folder):
    lines = cost.report([signoff_folder]).splitlines()
    assert lines[1].startswith("edge")
    assert lines[2].startswith("response")
    assert lines[-1].split()[-1] == f"{710.75 / 60:.1f}"


def test_run_without_cpu_line_fails(signoff_folder):
    write(signoff_folder / "spec/stopband/typical/run.log", "Circuit: * run at tt\ntimestep too small\n")
    with pytest.raises(cost.CostError):
        cost.by_group(signoff_folder)


def test_garbled_cpu_line_fails(signoff_folder):
    write(signoff_folder / "spec/stopband/typical/run.log", "Circuit: x\n")
    write(signoff_folder / "spec/stopband/typical/run_cpu.txt", "run_cpu_s = fast\n")
    with pytest.raises(cost.CostError):
        cost.by_group(signoff_folder)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.by_group(tmp_path)


def test_ngspice_reports_its_own_cpu_time_beside_its_output(tmp_path):
    # The deck prints a figure just before the CPU line; it must stay whole
    # in ngspice's output, and the CPU line goes to its own file.
    deck = tmp_path / "load.sp"
    deck.write_text("cpu time\nR1 a 0 1k\nC1 a 0 1n\nV1 a 0 sin(0 1 1meg)\n.control\ntran 0.2n 200u\n"
                    "echo op_phase3_cm_v = 0.00167\n"
                    f"shell {sys.executable} {ROOT / 'benches' / 'run_cpu.py'}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert "op_phase3_cm_v = 0.00167" in result.stdout.splitlines()
    assert "run_cpu_s" not in result.stdout
    (seconds,) = cost.cpu_lines((tmp_path / "run_cpu.txt").read_text())
    assert 0.05 < seconds < 60


def test_no_ngspice_above_fails():
    with pytest.raises(LookupError):
        run_cpu.ngspice_cpu(run_cpu.os.getpid())
