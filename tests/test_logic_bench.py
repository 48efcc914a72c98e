"""tb/logic_bench.sv with the real model: a missing or garbled input stops it before any figure."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "tables_tt.txt"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    sources = [ROOT / "tb" / "logic_bench.sv", ROOT / "rtl" / "lenvern_logic.sv",
               *sorted((ROOT / "model").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-o", str(folder / "bench.vvp"),
                    *map(str, sources)], check=True)
    return folder / "bench.vvp"


def run(bench, cases, *plusargs):
    return subprocess.run(["vvp", "-n", str(bench), f"+cases={cases}", *plusargs],
                          capture_output=True, text=True, cwd=bench.parent)


def figures(text):
    return [line for line in text.splitlines() if line.startswith(("failures = ", "cases = "))]


def test_missing_table_file_stops(bench, tmp_path):
    done = run(bench, tmp_path, "+corner=tt")
    assert done.returncode != 0
    assert "no such table file" in done.stdout + done.stderr
    assert figures(done.stdout) == []


def test_no_corner_stops(bench, tmp_path):
    shutil.copy(TABLES, tmp_path / "tables_tt.txt")
    done = run(bench, tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_corner_without_cases_stops(bench, tmp_path):
    shutil.copy(TABLES, tmp_path / "tables_xx.txt")
    done = run(bench, tmp_path, "+corner=xx")
    assert done.returncode != 0
    assert "no cases for corner xx" in done.stdout + done.stderr
    assert figures(done.stdout) == []


def test_table_without_detector_offset_stops(bench, tmp_path):
    lines = TABLES.read_text().splitlines()
    (tmp_path / "tables_tt.txt").write_text("\n".join(line for line in lines if not line.startswith("bbpd_offset")) + "\n")
    done = run(bench, tmp_path, "+corner=tt")
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_garbled_detector_offset_stops(bench, tmp_path):
    text = TABLES.read_text()
    start = text.index("bbpd_offset")
    end = text.index("\n", start)
    (tmp_path / "tables_tt.txt").write_text(text[:start] + "bbpd_offset minus" + text[end:])
    done = run(bench, tmp_path, "+corner=tt")
    assert done.returncode != 0
    assert figures(done.stdout) == []
