"""bench/logic.sh on stand-in benches in a scratch project: figures only from well-formed last lines."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def module(name, body):
    return f"module {name};\n  initial begin\n{body}  end\nendmodule\n"


def prints(*lines):
    return "".join(f'    $display("{line}");\n' for line in lines) + "    $finish(0);\n"


GOOD_BENCH = prints("case  cold lock  pass", "failures = 2", "cases = 9")
GOOD_RESET = prints("reset: 40 cycles checked", "unknown_outputs = 0")


def project(tmp_path, bench=GOOD_BENCH, reset=GOOD_RESET, bench_source=None):
    """A scratch project root holding logic.sh and stand-ins for the logic, model and benches."""
    for folder in ("bench", "rtl", "model", "tb", "tests/cases"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(ROOT / "bench" / "logic.sh", tmp_path / "bench" / "logic.sh")
    (tmp_path / "rtl" / "lenvern_logic.sv").write_text("module lenvern_logic;\nendmodule\n")
    (tmp_path / "model" / "lenvern_model.sv").write_text("module lenvern_model;\n  lenvern_logic logic_core();\nendmodule\n")
    (tmp_path / "tb" / "logic_bench.sv").write_text(bench_source or module("logic_bench", bench))
    (tmp_path / "tb" / "reset_tb.sv").write_text(module("reset_tb", reset))
    return tmp_path


def run(root):
    return subprocess.run(["sh", "bench/logic.sh"], cwd=root, capture_output=True, text=True)


def figures(text):
    return [line for line in text.splitlines() if " = " in line]


def by_corner(tt, ss, ff):
    """A bench body that prints one set of lines for each +corner= run."""
    def branch(lines):
        return prints(*lines).replace("    ", "      ")
    return ('    string corner;\n    void\'($value$plusargs("corner=%s", corner));\n'
            f'    if (corner == "tt") begin\n{branch(tt)}    end\n'
            f'    else if (corner == "ss") begin\n{branch(ss)}    end\n'
            f'    else if (corner == "ff") begin\n{branch(ff)}    end\n')


def test_well_formed_lines_give_three_figures(tmp_path):
    done = run(project(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == ["failures = 6", "cases = 27", "unknown_outputs = 0"]
    assert "case  cold lock  pass" in done.stdout


def test_corners_add_up(tmp_path):
    bench = by_corner(["failures = 0", "cases = 14"], ["failures = 3", "cases = 2"], ["failures = 0", "cases = 5"])
    reset = prints("unknown_outputs = 3")
    done = run(project(tmp_path, bench=bench, reset=reset))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == ["failures = 3", "cases = 21", "unknown_outputs = 3"]


def test_one_corner_malformed_fails(tmp_path):
    bench = by_corner(["failures = 0", "cases = 14"], ["failures = 0"], ["failures = 0", "cases = 5"])
    done = run(project(tmp_path, bench=bench))
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert "at ss" in done.stderr


@pytest.mark.parametrize("bench", [
    prints("cases = 9"),                                 # no failures line
    prints("failures = 0"),                              # no cases line
    prints("cases = 9", "failures = 0"),                 # swapped
    prints("failures = 0", "cases = nine"),              # garbled count
    prints("failures = -1", "cases = 9"),                # not a count
    prints("failures = 0", "cases = 9", "case  extra"),  # figures not last
    prints(),                                            # nothing
])
def test_malformed_bench_lines_fail_without_figures(tmp_path, bench):
    done = run(project(tmp_path, bench=bench))
    assert done.returncode != 0
    assert figures(done.stdout) == []


@pytest.mark.parametrize("reset", [
    prints("reset: done"),
    prints("unknown_outputs = 0", "reset: done"),
    prints("unknown_outputs ="),
])
def test_malformed_reset_lines_fail_without_figures(tmp_path, reset):
    done = run(project(tmp_path, reset=reset))
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_crash_after_figures_fails(tmp_path):
    bench = '    $display("failures = 0");\n    $display("cases = 9");\n    $fatal(1, "hung");\n'
    done = run(project(tmp_path, bench=bench))
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_compile_error_fails(tmp_path):
    done = run(project(tmp_path, bench_source="module logic_bench;\n  initial undeclared = 1;\nendmodule\n"))
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert "does not compile" in done.stderr


def test_missing_reset_test_fails(tmp_path):
    root = project(tmp_path)
    (root / "tb" / "reset_tb.sv").unlink()
    done = run(root)
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_missing_model_fails(tmp_path):
    root = project(tmp_path)
    (root / "model" / "lenvern_model.sv").unlink()
    done = run(root)
    assert done.returncode != 0
    assert figures(done.stdout) == []


def test_outside_the_root_fails(tmp_path):
    root = project(tmp_path)
    done = subprocess.run(["sh", str(root / "bench" / "logic.sh")], cwd=root / "bench",
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert figures(done.stdout) == []
