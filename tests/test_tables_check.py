"""bench/tables_check.py: committed tables against measured ones."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import tables_check  # noqa: E402
from model import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def layout(tmp_path):
    """A run folder and a committed folder, both holding the committed tables."""
    run, committed = tmp_path / "run", tmp_path / "committed"
    committed.mkdir(parents=True)
    for corner in tables_check.CORNERS:
        (run / corner).mkdir(parents=True)
        shutil.copyfile(CASES / f"tables_{corner}.txt", run / corner / "tables.txt")
        shutil.copyfile(CASES / f"tables_{corner}.txt", committed / f"tables_{corner}.txt")
    return run, committed


def shift(path, entry, by):
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and " ".join(words[:-1]) == entry:
            lines[number] = f"{entry} {float(words[-1]) + by:.4f}"
            path.write_text("\n".join(lines) + "\n")
            return
    raise AssertionError(f"no entry {entry}")


def test_equal_tables_pass(tmp_path, capsys):
    run, committed = layout(tmp_path)
    assert tables_check.check(run, committed) == []
    assert "tables_tt: largest difference +0.0000" in capsys.readouterr().out


@pytest.mark.parametrize("side", ["run", "committed"])
def test_one_entry_off_either_way(tmp_path, side, capsys):
    run, committed = layout(tmp_path)
    path = run / "ss" / "tables.txt" if side == "run" else committed / "tables_ss.txt"
    shift(path, "coarse_rise 7", 0.5)
    assert tables_check.check(run, committed) == ["ss"]
    out = capsys.readouterr().out
    assert f"tables_ss: largest difference {'+' if side == 'run' else '-'}0.5000 at coarse_rise 7" in out


def test_largest_of_two_differences_is_reported(tmp_path, capsys):
    run, committed = layout(tmp_path)
    shift(run / "ff" / "tables.txt", "rx_rise", 0.2)
    shift(run / "ff" / "tables.txt", "fine_fall 3", -0.7)
    assert tables_check.check(run, committed) == ["ff"]
    assert "tables_ff: largest difference -0.7000 at fine_fall 3" in capsys.readouterr().out


def test_difference_within_tolerance(tmp_path):
    run, committed = layout(tmp_path)
    shift(run / "tt" / "tables.txt", "replica_rise", 0.03)
    assert tables_check.check(run, committed) == []


def test_missing_or_garbled_tables_fail(tmp_path):
    run, committed = layout(tmp_path)
    (run / "tt" / "tables.txt").unlink()
    with pytest.raises(MeasureError):
        tables_check.check(run, committed)
    run, committed = layout(tmp_path / "again")
    path = committed / "tables_ff.txt"
    path.write_text(path.read_text().replace("rx_fall", "rx_fall x", 1))
    with pytest.raises(MeasureError):
        tables_check.check(run, committed)
    assert tables_check.main(["tables_check.py", str(tmp_path / "nowhere")]) == 1
    assert tables_check.main(["tables_check.py"]) == 2
