"""Icarus reset test of the loop logic, on the logic as built and on a copy with a planted unreset output"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "lenvern_logic.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
UNRESET_LOL = ROOT / "tests" / "cases" / "reset_unreset_lol.patch"

COUNT_LINE = re.compile(r"unknown_outputs = (\d+)")


def unknown_outputs(log):
    """The count on the reset test's last line; anything else there is an error."""
    lines = [line for line in log.splitlines() if line.strip()]
    if not lines:
        raise ValueError("reset test printed nothing")
    match = COUNT_LINE.fullmatch(lines[-1].strip())
    if match is None:
        raise ValueError(f"reset test's last line is not a count: {lines[-1]!r}")
    return int(match.group(1))


def run_reset_test(logic, folder):
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), str(logic), str(RESET_TB)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_logic_as_built_has_no_unknown_output(tmp_path):
    log = run_reset_test(LOGIC, tmp_path)
    assert unknown_outputs(log) == 0
    assert "unknown:" not in log


def test_unreset_lol_is_counted_and_named(tmp_path):
    copy = tmp_path / "rtl" / "lenvern_logic.sv"
    copy.parent.mkdir()
    shutil.copy(LOGIC, copy)
    patch = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(UNRESET_LOL)],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    assert copy.read_text() != LOGIC.read_text()

    log = run_reset_test(copy, tmp_path)
    assert unknown_outputs(log) > 0
    assert "unknown: lol," in log


def test_count_read_from_last_line():
    assert unknown_outputs("checked 256 cycles\nunknown_outputs = 36\n") == 36
    assert unknown_outputs("unknown_outputs = 0") == 0


@pytest.mark.parametrize("log", [
    "",
    "checked 256 cycles\n",
    "unknown_outputs = many\n",
    "unknown_outputs = 3\nreset test did not finish\n",
    "unknown_outputs = -1\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(ValueError):
        unknown_outputs(log)
