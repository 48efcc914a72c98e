"""Tests of the static phase error breakdown on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import breakdown  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.8
CYCLES = 12
POINTS = 400
TIME = np.linspace(0, CYCLES * PERIOD, CYCLES * POINTS + 1)
PS = 1e-12


def clock(delay, edge=0.04):
    """Trapezoid clock whose rising 50% crossings sit at delay + k * PERIOD; 10 to 90% takes 0.8 edge."""
    phase = np.mod(TIME - delay, PERIOD) / PERIOD
    value = np.clip(np.minimum((phase + edge / 2) / edge, (0.5 + edge / 2 - phase) / edge), 0, 1)
    value = np.where(phase > 1 - edge / 2, (phase - 1 + edge / 2) / edge, value)
    return VDD * value


def loop_table(pad_late=-7 * PS, driver=3 * PS, rx_real=50 * PS, rxbuf_real=150 * PS,
               rx_copy=40 * PS, rxbuf_copy=170 * PS, hold_high=True):
    """Node waveforms of a loop whose edge differences are the arguments."""
    ref = 100 * PS
    pad = ref + 2 * PERIOD + pad_late
    replica_pad = pad - driver
    table = {
        "time": TIME,
        "v(ref_in)": clock(ref),
        "v(xdll.rxo)": clock(ref + rx_real),
        "v(xdll.ck)": clock(ref + rx_real + rxbuf_real),
        "v(xdll.line)": clock(pad - 300 * PS),
        "v(dqs_pad)": clock(pad),
        "v(clk_wr)": clock(pad + 4 * PS),
        "v(xdll.xrep.pad)": clock(replica_pad),
        "v(xdll.xrep.rxo)": clock(replica_pad + rx_copy),
        "v(xdll.fb)": clock(replica_pad + rx_copy + rxbuf_copy),
        "v(xdll.xpd.hold)": np.full_like(TIME, VDD if hold_high else 0.0),
    }
    return table


def terms(table):
    return breakdown.path_terms(table, PERIOD, VDD, 3 * PERIOD, 9 * PERIOD)


# edge differences of one run

def test_path_terms_known_answers():
    result = terms(loop_table())
    assert result["pad_error"] == pytest.approx(-7 * PS, abs=0.2 * PS)
    assert result["driver"] == pytest.approx(3 * PS, abs=0.2 * PS)
    assert result["rx_real"] == pytest.approx(50 * PS, abs=0.2 * PS)
    assert result["rxbuf_copy"] == pytest.approx(170 * PS, abs=0.2 * PS)
    # reference path 200 ps against replica path 210 ps
    assert result["replica"] == pytest.approx(-10 * PS, abs=0.3 * PS)
    assert result["wr_skew"] == pytest.approx(4 * PS, abs=0.2 * PS)


def test_path_terms_add_up_to_the_pad_error():
    result = terms(loop_table(pad_late=12 * PS, driver=-5 * PS, rx_copy=25 * PS))
    total = result["driver"] + result["replica"] + result["skew"]
    assert result["pad_error"] == pytest.approx(12 * PS, abs=0.2 * PS)
    assert total == pytest.approx(result["pad_error"], abs=0.3 * PS)
    assert result["closure"] == pytest.approx(0, abs=0.3 * PS)


def test_path_terms_signs_follow_the_late_side():
    early = terms(loop_table(pad_late=-9 * PS, driver=-4 * PS))
    late = terms(loop_table(pad_late=9 * PS, driver=4 * PS))
    assert early["pad_error"] < 0 < late["pad_error"]
    assert early["driver"] < 0 < late["driver"]


def test_rise_time_of_a_known_edge():
    # 0.04 of a period from 0 to 100%, so 40 ps from 10 to 90%
    value = clock(100 * PS)
    assert breakdown.rise_time(TIME, value, VDD, 2 * PERIOD, 8 * PERIOD) == pytest.approx(40 * PS, abs=0.5 * PS)


def test_missing_node_fails():
    table = loop_table()
    del table["v(xdll.fb)"]
    with pytest.raises(MeasureError):
        terms(table)


def test_output_that_never_switches_fails():
    table = loop_table()
    table["v(dqs_pad)"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        terms(table)


# detector decisions and offset

def test_decision_reads_the_latch():
    assert breakdown.decision(loop_table(hold_high=True), PERIOD, VDD) is True
    assert breakdown.decision(loop_table(hold_high=False), PERIOD, VDD) is False


def test_decision_between_the_rails_fails():
    table = loop_table()
    table["v(xdll.xpd.hold)"] = np.full_like(TIME, VDD / 2)
    with pytest.raises(MeasureError):
        breakdown.decision(table, PERIOD, VDD)


def test_decision_by_edge():
    table = loop_table()
    table["v(xdll.xpd.hold)"] = np.where(TIME > 10 * PERIOD, 0.0, VDD)
    assert breakdown.decision(table, PERIOD, VDD, 5) is True
    assert breakdown.decision(table, PERIOD, VDD, -1) is False


def test_decision_past_the_run_fails():
    with pytest.raises(MeasureError):
        breakdown.decision(loop_table(), PERIOD, VDD, 40)


def test_edge_skew_known_answer():
    table = loop_table(pad_late=6 * PS, driver=0, rx_copy=50 * PS, rxbuf_copy=150 * PS)
    assert breakdown.edge_skew(table, PERIOD, VDD, 7) == pytest.approx(6 * PS, abs=0.2 * PS)
    table = loop_table(pad_late=-6 * PS, driver=0, rx_copy=50 * PS, rxbuf_copy=150 * PS)
    assert breakdown.edge_skew(table, PERIOD, VDD, 7) == pytest.approx(-6 * PS, abs=0.2 * PS)


def test_detector_offset_midway_in_either_order():
    points = [(-10 * PS, True), (-2 * PS, True), (1 * PS, False), (8 * PS, False)]
    for ordered in (points, points[::-1]):
        offset, spread = breakdown.detector_offset(ordered)
        assert offset == pytest.approx(-0.5 * PS)
        assert spread == pytest.approx(3 * PS)


def test_detector_offset_with_sides_overlapping_near_the_turn():
    points = [(-10 * PS, True), (0.9 * PS, True), (0.1 * PS, False), (8 * PS, False)]
    offset, spread = breakdown.detector_offset(points)
    assert offset == pytest.approx(0.5 * PS)
    assert spread == pytest.approx(0.8 * PS)


def test_detector_offset_one_sided_fails():
    with pytest.raises(MeasureError):
        breakdown.detector_offset([(-3 * PS, True), (2 * PS, True)])


def test_detector_offset_swapped_sense_fails():
    with pytest.raises(MeasureError):
        breakdown.detector_offset([(-3 * PS, False), (2 * PS, True)])
    with pytest.raises(MeasureError):
        breakdown.detector_offset([(-9 * PS, False), (-1 * PS, False), (1 * PS, True), (7 * PS, True)])


# lock pair and terms

def test_lock_pair_found_in_either_order():
    codes = {9: (-25 * PS, True), 10: (-12 * PS, True), 11: (-1 * PS, True), 12: (9 * PS, False), 13: (20 * PS, False)}
    assert breakdown.lock_pair(codes) == (11, 12)
    assert breakdown.lock_pair(dict(reversed(list(codes.items())))) == (11, 12)


def test_lock_pair_with_skew_falling_with_code_fails():
    with pytest.raises(MeasureError):
        breakdown.lock_pair({10: (5 * PS, True), 11: (-5 * PS, False)})


def test_lock_pair_turning_late_to_early_fails():
    with pytest.raises(MeasureError):
        breakdown.lock_pair({10: (-5 * PS, False), 11: (5 * PS, True)})


def test_lock_pair_with_a_gap_fails():
    with pytest.raises(MeasureError):
        breakdown.lock_pair({10: (-5 * PS, True), 12: (5 * PS, False)})


def test_breakdown_terms_and_residual():
    runs = {11: {"pad_error": -7 * PS, "skew": 4 * PS, "replica": -9 * PS, "driver": -3 * PS}}
    parts = breakdown.breakdown(runs, offset=-1 * PS)[11]
    assert parts["quantisation"] == pytest.approx(5 * PS)
    assert parts["offset"] == pytest.approx(-1 * PS)
    assert parts["residual"] == pytest.approx(1 * PS)


# files

def test_read_table_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.5 1\n2e-12 1 1\n")
    table = breakdown.read_table(path)
    assert table["v(a)"][1] == pytest.approx(0.5)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        breakdown.read_table(tmp_path / "absent.txt")


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 0\n1e-12 nonsense\n2e-12 1\n")
    with pytest.raises(MeasureError):
        breakdown.read_table(path)


def test_read_table_without_names_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0\n1e-12 0.5\n2e-12 1\n")
    with pytest.raises(MeasureError):
        breakdown.read_table(path)


def test_step_is_the_loop_decks():
    assert breakdown.PERIOD / breakdown.STEPS_PER_PERIOD == pytest.approx(5 * PS)
