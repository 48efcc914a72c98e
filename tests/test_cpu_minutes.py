"""Tests of bench/cpu_minutes.py, the CPU minutes of a signoff run folder."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cpu_minutes  # noqa: E402

SCRIPT = ROOT / "bench" / "cpu_minutes.py"


def bench_run(root, path, log, text):
    """A run folder as signoff leaves it: the log and the command line that made it."""
    folder = root / path
    folder.mkdir(parents=True)
    (folder / (log + ".cmd")).write_text("cd somewhere && run\n")
    if text is not None:
        (folder / log).write_text(text)
    return folder


def run_folder(root):
    bench_run(root, "spec/coarse/tt", "run.log", "power_rails_top_uw = 2643.2\ncpu_minutes = 2.25\n")
    bench_run(root, "spec/coarse/ss", "run.log", "cpu_minutes = 3.5\n")
    bench_run(root, "spec/fine/tt_sample_1", "run.log", "cpu_minutes = 1.25\n")
    bench_run(root, "spec/fine/tt_sample_2", "run.log", "cpu_minutes = 0.5\n")
    bench_run(root, "spec/model/ff", "command.log", "lock_cycles_800 = 241\ncpu_minutes = 6\n")
    bench_run(root, "spec/loop/tt", "command.log",
              "loop at tt: transistor schematics\nngspice took 31.4 minutes of CPU and 1500 MB at most, 300 ns simulated\n")
    bench_run(root, "faults/capture_decode/spec/model/ff", "command.log", "cpu_minutes = 4.75\n")
    (root / "faults" / "capture_decode" / "patch.log").write_text("patching file spice/div8.spice\n")
    return root


def test_known_sums(tmp_path):
    rows, left_out = cpu_minutes.count(run_folder(tmp_path))
    found = {(group, bench, run): minutes for group, bench, run, minutes in rows}
    assert found == {("spec", "coarse", "tt"): 2.25, ("spec", "coarse", "ss"): 3.5,
                     ("spec", "fine", "tt_sample_1"): 1.25, ("spec", "fine", "tt_sample_2"): 0.5,
                     ("spec", "model", "ff"): 6.0, ("spec", "loop", "tt"): 31.4,
                     ("faults/capture_decode/spec", "model", "ff"): 4.75}
    assert left_out == []
    lines = cpu_minutes.report(rows, left_out)
    assert "sum of spec/coarse = 5.75" in lines
    assert "sum of spec/fine = 1.75" in lines
    assert "sum of faults/capture_decode/spec/model = 4.75" in lines
    assert lines[-1] == "total_cpu_minutes = 49.65"


def test_command_prints_the_total(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(run_folder(tmp_path))], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().split("\n")[-1] == "total_cpu_minutes = 49.65"


def test_run_without_a_figure_fails(tmp_path):
    run_folder(tmp_path)
    bench_run(tmp_path, "spec/logic/tt", "command.log", "failures = 0\ncases = 26\n")
    with pytest.raises(cpu_minutes.CountError, match="no CPU figure"):
        cpu_minutes.count(tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""


def test_bench_left_out_by_name_is_said(tmp_path):
    run_folder(tmp_path)
    bench_run(tmp_path, "spec/logic/tt", "command.log", "failures = 0\n")
    rows, left_out = cpu_minutes.count(tmp_path, without=("logic",))
    assert left_out == ["spec/logic/tt"]
    lines = cpu_minutes.report(rows, left_out)
    assert "left out, no CPU figure printed: spec/logic/tt" in lines
    assert lines[-1] == "total_cpu_minutes = 49.65"
    run = subprocess.run([sys.executable, str(SCRIPT), "--without", "logic", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("text", ["cpu_minutes = 2.x\n", "cpu_minutes = nan\n", "cpu_minutes = -1\n",
                                  "cpu_minutes = 1\ncpu_minutes = 2\n", "ngspice took many minutes of CPU\n"])
def test_garbled_or_doubled_figure_fails(tmp_path, text):
    bench_run(tmp_path, "spec/model/tt", "command.log", text)
    with pytest.raises(cpu_minutes.CountError):
        cpu_minutes.count(tmp_path)


def test_garbled_figure_fails_even_when_left_out_by_name(tmp_path):
    # --without forgives a bench that prints no figure, not one whose figure does not read
    bench_run(tmp_path, "spec/model/tt", "command.log", "cpu_minutes = 6\n")
    bench_run(tmp_path, "spec/logic/tt", "command.log", "cpu_minutes = x\n")
    with pytest.raises(cpu_minutes.CountError, match="unreadable"):
        cpu_minutes.count(tmp_path, without=("logic",))


def test_missing_log_of_a_started_run_fails(tmp_path):
    run_folder(tmp_path)
    bench_run(tmp_path, "spec/fine/tt_sample_3", "run.log", None)
    with pytest.raises(cpu_minutes.CountError, match="missing"):
        cpu_minutes.count(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_minutes.CountError, match="no such folder"):
        cpu_minutes.count(tmp_path / "build")
    with pytest.raises(cpu_minutes.CountError, match="no bench run"):
        cpu_minutes.count(tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert run.returncode == 2


def test_fault_folder_log_is_not_a_run(tmp_path):
    # signoff's own log of a fault sits beside its patch.log, with the bench runs in run/
    fault = tmp_path / "faults" / "detector_arms"
    bench_run(tmp_path, "faults/detector_arms/run/spec/model/tt", "command.log", "cpu_minutes = 9.25\n")
    (fault / "patch.log").write_text("patching file spice/bbpd.spice\n")
    (fault / "run.log").write_text("fault detector_arms: no item went from pass to fail\n")
    (fault / "run.log.cmd").write_text("signoff fault\n")
    rows, left_out = cpu_minutes.count(tmp_path)
    assert [row[3] for row in rows] == [9.25] and left_out == []
    # without the patch.log the same log is a run with no figure, which fails
    (fault / "patch.log").unlink()
    with pytest.raises(cpu_minutes.CountError):
        cpu_minutes.count(tmp_path)
