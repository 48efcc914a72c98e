"""Tests of the line bench figures on synthetic waveforms with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import lines  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
EDGE = 20e-12


# waveform helpers

def square(t, delay, period=PERIOD, high=0.5, start=0.2e-9, edges=3):
    """Clock of `edges` rising edges from `start`, shifted by `delay`, low before."""
    v = np.zeros_like(t)
    for n in range(edges + 2):
        rise = start + n * period + delay
        fall = rise + high * period
        if n < edges:
            v += np.clip((t - rise) / EDGE + 0.5, 0, 1)
            v -= np.clip((t - fall) / EDGE + 0.5, 0, 1)
    return VDD * v


def write(path, t, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[n] for n in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def fine_run(path, c, p, coarse, delay, td_a=100e-12):
    t = np.arange(0, 6e-9, 5e-12)
    cols = {"v(rb)": square(t, 0), "v(fb)": square(t, delay)}
    for i in range(5):
        cols[f"v(swa{i})"] = np.full_like(t, VDD if i == c else 0)
    for i in range(1, 7):
        cols[f"v(swb{i})"] = np.full_like(t, VDD if i == p else 0)
    cols["v(sel1)"] = np.full_like(t, VDD if coarse == 1 else 0)
    cols["v(sel2)"] = np.full_like(t, VDD if coarse == 2 else 0)
    # A nodes fall as fb rises, five stages apart
    cols["v(xf.a1)"] = VDD - square(t, delay - 6 * td_a)
    cols["v(fout)"] = VDD - square(t, delay - td_a)
    write(path, t, cols)


TABLE = [(b, c) for c in range(5) for b in range(5)
         if 0 <= 2 * b + 5 * c - 4 <= 18 and b + c <= 6]


def fine_folder(tmp_path, dt1=20e-12, dt2=50e-12, coarse_step=100e-12, extra=None):
    """One run per fine code at coarse code 1, and code 8 at coarse code 2."""
    extra = extra or {}
    for b, c in TABLE:
        code = 2 * b + 5 * c - 4
        d = 1.5e-9 + b * dt1 + c * dt2 + extra.get(code, 0)
        fine_run(tmp_path / f"fine_c{c}_b{b}.txt", c, b + c, 1, d)
    d8 = 1.5e-9 + 1 * dt1 + 2 * dt2 + extra.get(8, 0)
    fine_run(tmp_path / "fine_coarse2.txt", 2, 3, 2, d8 + coarse_step)
    return tmp_path


# edges

def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert lines.crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert lines.crossings(t, v, 0.25, False) == pytest.approx([2.75])


def test_delay_longer_than_a_period():
    t = np.arange(0, 6e-9, 1e-12)
    d = lines.edge_delay(t, square(t, 0), square(t, 1.7e-9), VDD / 2)
    assert d == pytest.approx(1.7e-9, abs=0.05e-12)


def test_delay_picks_the_asked_edge():
    t = np.arange(0, 6e-9, 1e-12)
    # high time 40%: falling edges arrive 0.125 ns before a 50% clock's would
    target = square(t, 1.0e-9, high=0.4)
    rise = lines.edge_delay(t, square(t, 0), target, VDD / 2)
    fall = lines.edge_delay(t, square(t, 0), target, VDD / 2, rising=False, target_rising=False)
    assert rise == pytest.approx(1.0e-9, abs=0.05e-12)
    assert fall == pytest.approx(0.875e-9, abs=0.05e-12)


def test_lost_edge_fails():
    t = np.arange(0, 6e-9, 1e-12)
    target = square(t, 0.3e-9)
    target[(t > 1.6e-9) & (t < 2.2e-9)] = 0
    with pytest.raises(lines.BenchError):
        lines.edge_delay(t, square(t, 0), target, VDD / 2)


def test_negative_delay_fails():
    t = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(lines.BenchError):
        lines.edge_delay(t, square(t, 0.3e-9), square(t, 0), VDD / 2)


# fine bench

def test_fine_known_answers(tmp_path):
    f = lines.fine_figures(str(fine_folder(tmp_path)))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["coarse_in_fine_steps"] == pytest.approx(10, abs=0.01)
    assert f["cover_steps"] == pytest.approx(2, abs=0.01)
    assert f["monotonic"] == 1
    assert f["dnl_steps"] == pytest.approx(0, abs=0.01)
    assert f["td_ps"] == pytest.approx(100, abs=0.05)
    assert f["dt1_ratio"] == pytest.approx(0.2, abs=0.001)
    assert f["dt2_ratio"] == pytest.approx(0.5, abs=0.001)
    assert f["code18_ps"] - f["code0_ps"] == pytest.approx(180, abs=0.05)


def test_fine_ratios_follow_the_chains(tmp_path):
    f = lines.fine_figures(str(fine_folder(tmp_path, dt1=22e-12, dt2=51e-12)))
    assert f["dt1_ratio"] == pytest.approx(0.22, abs=0.001)
    assert f["dt2_ratio"] == pytest.approx(0.51, abs=0.001)
    # steps alternate 51-44 = 7 and 66-51 = 15 ps around a mean of 182/18 ps
    assert f["dnl_steps"] == pytest.approx(15 / (182 / 18) - 1, abs=0.002)


@pytest.mark.parametrize("extra, worst", [({5: 2e-12, 12: -4e-12}, 0.4),
                                          ({5: -4e-12, 12: 2e-12}, 0.4),
                                          ({3: 1e-12}, 0.1)])
def test_fine_dnl_finds_the_worst_step(tmp_path, extra, worst):
    f = lines.fine_figures(str(fine_folder(tmp_path, extra=extra)))
    assert f["dnl_steps"] == pytest.approx(worst, abs=0.005)
    assert f["monotonic"] == 1


@pytest.mark.parametrize("code", [1, 10, 17])
def test_fine_non_monotonic(tmp_path, code):
    f = lines.fine_figures(str(fine_folder(tmp_path, extra={code: -12e-12})))
    assert f["monotonic"] == 0


def test_fine_short_coarse_step_lowers_cover(tmp_path):
    f = lines.fine_figures(str(fine_folder(tmp_path, coarse_step=115e-12)))
    assert f["cover_steps"] == pytest.approx(0.5, abs=0.01)
    assert f["coarse_in_fine_steps"] == pytest.approx(11.5, abs=0.01)


def test_fine_coarse_step_of_wrong_sign_fails(tmp_path):
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(fine_folder(tmp_path, coarse_step=-100e-12)))


def test_fine_missing_code_fails(tmp_path):
    folder = fine_folder(tmp_path)
    os.remove(folder / "fine_c2_b1.txt")
    with pytest.raises(lines.BenchError, match="codes"):
        lines.fine_figures(str(folder))


def test_fine_two_selects_high_fails(tmp_path):
    folder = fine_folder(tmp_path)
    path = folder / "fine_c1_b1.txt"
    table = lines.read_table(str(path))
    table["v(swa3)"][:] = VDD
    write(path, table.pop("time"), table)
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(folder))


def test_garbled_file_fails(tmp_path):
    folder = fine_folder(tmp_path)
    path = folder / "fine_c0_b2.txt"
    text = path.read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(folder))


def test_file_without_names_fails(tmp_path):
    folder = fine_folder(tmp_path)
    path = folder / "fine_c0_b2.txt"
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(folder))


def test_command_fails_on_missing_input(tmp_path):
    script = os.path.join(HERE, "..", "bench", "lines.py")
    run = subprocess.run([sys.executable, script, "fine", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_prints_figures(tmp_path):
    script = os.path.join(HERE, "..", "bench", "lines.py")
    folder = fine_folder(tmp_path)
    run = subprocess.run([sys.executable, script, "fine", str(folder)], capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert float(figures["step_ps"]) == pytest.approx(10, abs=0.01)


# coarse bench

def coarse_run(path, sel, c, p, delay, period=PERIOD, high=0.5):
    t = np.arange(0, 8 * period + 3e-9, 5e-12)
    edges = int((t[-1] - 0.2e-9) / period)
    cols = {"v(rb)": square(t, 0, period=period, edges=edges),
            "v(fb)": square(t, delay, period=period, high=high, edges=edges)}
    for i in range(lines.COARSE_CODES):
        cols[f"v(sel{i})"] = np.full_like(t, VDD if i == sel else 0)
    for i in range(5):
        cols[f"v(swa{i})"] = np.full_like(t, VDD if i == c else 0)
    for i in range(1, 7):
        cols[f"v(swb{i})"] = np.full_like(t, VDD if i == p else 0)
    write(path, t, cols)


def coarse_folder(tmp_path, duty):
    """Codes 100 ps apart, a 120 ps fine span, and top-code runs at the given duties."""
    for code in range(lines.COARSE_CODES):
        coarse_run(tmp_path / f"coarse_sel{code}.txt", code, 1, 2, 0.5e-9 + code * 100e-12)
    coarse_run(tmp_path / "coarse_span.txt", 0, 3, 5, 0.62e-9)
    for mhz, high in duty.items():
        coarse_run(tmp_path / f"coarse_mhz{mhz}.txt", 25, 3, 5, 3.2e-9, period=1e-6 / mhz, high=high)
    return tmp_path


def test_coarse_known_answers(tmp_path):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, {800: 0.5, 1000: 0.45, 1250: 0.35})))
    assert f["td_ps"] == pytest.approx(100, abs=0.01)
    assert f["range_ns"] == pytest.approx(2.5, abs=1e-4)
    assert f["span_ns"] == pytest.approx(0.12, abs=1e-4)
    assert f["lock_low_mhz"] == pytest.approx(1e3 / 2.62, abs=0.01)
    assert f["lock_high_mhz"] == 1000
    assert f["duty_top_pct"] == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("duty, high", [({800: 0.55, 1000: 0.45, 1250: 0.62}, 1000),
                                        ({800: 0.62, 1000: 0.45, 1250: 0.55}, 0),
                                        ({800: 0.45, 1000: 0.35, 1250: 0.5}, 800)])
def test_coarse_lock_high_is_the_last_passing_run(tmp_path, duty, high):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, duty)))
    assert f["lock_high_mhz"] == high
    assert f["duty_top_pct"] == pytest.approx(100 * duty[800], abs=0.05)


def test_coarse_without_800_mhz_fails(tmp_path):
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(coarse_folder(tmp_path, {1000: 0.5})))


def test_coarse_missing_code_fails(tmp_path):
    folder = coarse_folder(tmp_path, {800: 0.5})
    os.remove(folder / "coarse_sel13.txt")
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(folder))


def test_coarse_wrong_code_in_file_fails(tmp_path):
    folder = coarse_folder(tmp_path, {800: 0.5})
    coarse_run(folder / "coarse_sel4.txt", 5, 1, 2, 1e-9)
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(folder))
