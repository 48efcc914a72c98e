import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = 1.25e-9


def clock(delay, cycles=20, points=200, high=1.8, duty=0.5):
    """A trapezoid clock whose rising 50% crossings sit at delay + k * PERIOD."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(time - delay, PERIOD) / PERIOD
    edge = 0.04
    value = np.clip(np.minimum((phase + edge / 2) / edge, (duty + edge / 2 - phase) / edge), 0, 1)
    value = np.where(phase > 1 - edge / 2, (phase - 1 + edge / 2) / edge, value)
    return time, high * value


def test_crossings_known_times():
    time, value = clock(100e-12)
    edges = waves.crossings(time, value, 0.9)
    assert edges[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert np.diff(edges) == pytest.approx(PERIOD, abs=0.5e-12)


def test_crossings_falling_edge_is_half_a_period_later():
    time, value = clock(100e-12)
    rising = waves.crossings(time, value, 0.9, rising=True)
    falling = waves.crossings(time, value, 0.9, rising=False)
    assert falling[0] - rising[0] == pytest.approx(PERIOD / 2, abs=1e-12)


def test_edge_errors_sign_and_size():
    time, reference = clock(200e-12)
    _, late = clock(230e-12)
    _, early = clock(180e-12)
    ref_edges = waves.crossings(time, reference, 0.9)
    late_errors = waves.edge_errors(ref_edges, waves.crossings(time, late, 0.9), PERIOD, 2e-9, 20e-9)
    early_errors = waves.edge_errors(ref_edges, waves.crossings(time, early, 0.9), PERIOD, 2e-9, 20e-9)
    assert np.mean(late_errors) == pytest.approx(30e-12, abs=1e-12)
    assert np.mean(early_errors) == pytest.approx(-20e-12, abs=1e-12)


def test_edge_errors_wrap_whole_periods():
    time, reference = clock(200e-12)
    _, output = clock(200e-12 + 2 * PERIOD + 15e-12)
    errors = waves.edge_errors(waves.crossings(time, reference, 0.9), waves.crossings(time, output, 0.9), PERIOD, 4e-9, 20e-9)
    assert np.mean(errors) == pytest.approx(15e-12, abs=1e-12)


def test_edge_errors_empty_window_fails():
    with pytest.raises(MeasureError):
        waves.edge_errors(np.array([1e-9]), np.array([1.1e-9]), PERIOD, 5e-9, 6e-9)


def test_mean_power_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(np.mod(time, 2e-9) < 1e-9, -2e-3, 0.0)
    assert waves.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8e-3, rel=0.02)
    with pytest.raises(MeasureError):
        waves.mean_power(time, current, 1.8, 0, 20e-9)


def test_whole_periods():
    start, stop = waves.whole_periods(1e-9, 10e-9, PERIOD)
    assert stop == 10e-9 and (stop - start) == pytest.approx(7 * PERIOD)
    with pytest.raises(MeasureError):
        waves.whole_periods(1e-9, 1.5e-9, PERIOD)


def test_load_wrdata_round_trip_and_faults(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([time, time * 2, time, time * 3]))
    read_time, (first, second) = waves.load_wrdata(good, 2)
    assert np.allclose(second, time * 3) and np.allclose(first, time * 2)
    with pytest.raises(MeasureError):
        waves.load_wrdata(good, 3)
    with pytest.raises(MeasureError):
        waves.load_wrdata(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-10 x 1e-10 3\n")
    with pytest.raises(MeasureError):
        waves.load_wrdata(garbled, 2)


DECISIONS = """# cycle time_ps early action coarse fine locked
preset 4
5 100 1 - 12 9 0
6 200 1 U 12 9 0
7 300 0 - 12 10 0
8 400 0 D 12 10 0
9 500 1 - 12 9 0
10 600 1 U 12 9 0
11 700 0 - 12 10 1
"""


def write(tmp_path, text):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    return path


def test_lock_summary_alternating(tmp_path):
    preset, records = loop.read_decisions(write(tmp_path, DECISIONS + "".join(f"{c} {c}00 0 - 12 10 1\n" for c in range(12, 24))))
    summary = loop.lock_summary(preset, records, (12, 9))
    assert summary["locked"] == 1 and summary["alternated"] == 1
    assert summary["settle_cycles"] == 7 and summary["held_cycles"] == 12
    assert summary["preset_error_steps"] == 1 and summary["lock_code"] == (12, 10)
    assert loop.lock_summary(preset, records, (13, 3))["preset_error_steps"] == 3
    assert loop.lock_summary(preset, records, (11, 14))["preset_error_steps"] == 6


def test_lock_summary_same_direction_is_not_alternation(tmp_path):
    text = DECISIONS.replace("8 400 0 D", "8 400 0 U") + "".join(f"{c} {c}00 0 - 12 10 1\n" for c in range(12, 24))
    summary = loop.lock_summary(*loop.read_decisions(write(tmp_path, text)), (12, 9))
    assert summary["alternated"] == 0


PAIRS = """preset 2
3 100 0 - 11 12 0
4 200 0 D 11 12 0
5 300 0 - 11 11 0
6 400 0 D 11 11 0
7 500 1 - 11 10 0
8 600 1 U 11 10 0
9 700 1 - 11 11 0
10 800 1 U 11 11 0
"""


def test_lock_summary_pairs(tmp_path):
    held = "".join(f"{c} {c}00 0 - 11 11 1\n" for c in range(11, 16))
    summary = loop.lock_summary(*loop.read_decisions(write(tmp_path, PAIRS + held)), (11, 12))
    assert summary["locked"] == 1 and summary["paired"] == 1 and summary["alternated"] == 0
    # D U U D is neither pattern
    swapped = PAIRS.replace("6 400 0 D", "6 400 0 U").replace("10 800 1 U", "10 800 1 D")
    summary = loop.lock_summary(*loop.read_decisions(write(tmp_path, swapped + held)), (11, 12))
    assert summary["paired"] == 0 and summary["alternated"] == 0


def test_lock_summary_short_hold_or_lost_lock(tmp_path):
    summary = loop.lock_summary(*loop.read_decisions(write(tmp_path, DECISIONS)), (12, 9))
    assert summary["locked"] == 0
    # one locked record is short of the hold, two make it
    assert loop.HOLD_CYCLES == 2
    two = DECISIONS + "12 1200 0 - 12 10 1\n"
    assert loop.lock_summary(*loop.read_decisions(write(tmp_path, two)), (12, 9))["locked"] == 1
    lost = DECISIONS + "".join(f"{c} {c}00 0 - 12 10 1\n" for c in range(12, 24)) + "24 2400 0 - 12 10 0\n"
    assert loop.lock_summary(*loop.read_decisions(write(tmp_path, lost)), (12, 9))["locked"] == 0
    never = DECISIONS.replace(" 1\n", " 0\n")
    assert loop.lock_summary(*loop.read_decisions(write(tmp_path, never)), (12, 9)) == {"locked": 0}


def test_read_decisions_faults(tmp_path):
    with pytest.raises(MeasureError):
        loop.read_decisions(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        loop.read_decisions(write(tmp_path, DECISIONS.replace("6 200 1 U", "6 200 1 X")))
    with pytest.raises(MeasureError):
        loop.read_decisions(write(tmp_path, DECISIONS.replace("preset 4\n", "")))


def test_duty_cycle_known_answers():
    for duty in (0.45, 0.5, 0.25):
        time, value = clock(100e-12, duty=duty)
        assert waves.duty_cycle(time, value, 0.9, [(0, 10 * PERIOD)]) == pytest.approx(100 * duty, abs=0.01)
    # two windows add their whole periods
    time, value = clock(100e-12, duty=0.45)
    assert waves.duty_cycle(time, value, 0.9, [(0, 5 * PERIOD), (8 * PERIOD, 14 * PERIOD)]) == \
        pytest.approx(45, abs=0.01)


def test_duty_cycle_is_the_high_time():
    # the inverted clock is high for the rest of the period
    time, value = clock(100e-12, duty=0.45)
    assert waves.duty_cycle(time, 1.8 - value, 0.9, [(0, 10 * PERIOD)]) == pytest.approx(55, abs=0.01)


def test_duty_cycle_counts_a_runt_as_lost_high_time():
    # a low runt 0.05 of a period wide at mid-level, in one of the nine whole periods
    time, value = clock(100e-12)
    runt = value.copy()
    runt[(time > 3.3 * PERIOD) & (time < 3.35 * PERIOD)] = 0.0
    assert waves.duty_cycle(time, runt, 0.9, [(0, 10 * PERIOD)]) == pytest.approx(50 - 100 * 0.05 / 9, abs=0.01)


def test_duty_cycle_without_a_period_fails():
    time, value = clock(100e-12)
    with pytest.raises(MeasureError, match="no whole period"):
        waves.duty_cycle(time, value, 0.9, [(0, 0.5 * PERIOD)])
    with pytest.raises(MeasureError, match="no whole period"):
        waves.duty_cycle(time, np.zeros_like(time), 0.9, [(0, 10 * PERIOD)])
