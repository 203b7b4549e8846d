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


def run_log(seconds):
    return f"Circuit: * run at tt\nNo. of Data Rows : 10\nrun_cpu_s = {seconds}\n"


@pytest.fixture
def signoff_folder(tmp_path):
    write(tmp_path / "spec/response/typical/run.log", run_log(120.5))
    write(tmp_path / "spec/response/slow_hot/run.log", run_log(200))
    write(tmp_path / "spec/edge/typical/command.log", "run_cpu_s = 999\n")
    write(tmp_path / "spec/edge/typical/filter_code8/filter_code8.log", run_log(300))
    write(tmp_path / "spec/edge/typical/tap_cell1/tap_cell1.log", run_log(50.25))
    write(tmp_path / "spec/edge/typical/notes.log", "trim search, no simulation\n")
    write(tmp_path / "faults/c13_count_slip/spec/model/typical/tap_cell1/tap_cell1.log", run_log(40))
    return tmp_path


def test_groups_sum_their_runs(signoff_folder):
    table = cost.by_group(signoff_folder)
    assert table["response"] == (320.5, 2)
    assert table["edge"] == (350.25, 2)
    assert table["fault c13_count_slip"] == (40.0, 1)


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
    write(signoff_folder / "spec/stopband/typical/run.log", "Circuit: x\nrun_cpu_s = fast\n")
    with pytest.raises(cost.CostError):
        cost.by_group(signoff_folder)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.by_group(tmp_path)


def test_ngspice_reports_its_own_cpu_time(tmp_path):
    deck = tmp_path / "load.sp"
    deck.write_text("cpu time\nR1 a 0 1k\nC1 a 0 1n\nV1 a 0 sin(0 1 1meg)\n.control\ntran 0.2n 200u\n"
                    f"shell {sys.executable} {ROOT / 'benches' / 'run_cpu.py'}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    seconds = cost.run_seconds_text(result.stdout)
    assert 0.05 < seconds < 60


def test_no_ngspice_above_fails():
    with pytest.raises(LookupError):
        run_cpu.ngspice_cpu(run_cpu.os.getpid())
