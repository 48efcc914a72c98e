"""Tests of the duty cycle bench's measurements on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import duty  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.8
CYCLES = 20
POINTS = 250
TIME = np.linspace(0, CYCLES * PERIOD, CYCLES * POINTS + 1)
PS = 1e-12
START, STOP = 4 * PERIOD, 20 * PERIOD


def clock(delay, high=0.5, low_level=0.0, high_level=VDD, edge=40 * PS):
    """Trapezoid whose rising mid-swing crossings sit at delay + k * PERIOD, high for `high` of the period."""
    phase = np.mod(TIME - delay, PERIOD)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high * PERIOD + edge / 2 - phase) / edge, 0, 1)
    wrap = np.clip((phase - PERIOD + edge / 2) / edge, 0, 1)
    value = np.maximum(np.minimum(rise, fall), wrap)
    return low_level + (high_level - low_level) * value


def test_high_share_known_answer():
    value = clock(100 * PS, high=0.40)
    level, swing = duty.mid_swing(TIME, value, START, STOP)
    assert level == pytest.approx(VDD / 2, abs=1e-6)
    assert swing == pytest.approx(VDD, abs=1e-6)
    assert duty.high_share(TIME, value, level, START, STOP, PERIOD) == pytest.approx(40.0, abs=0.05)


def test_high_share_of_inverted_node():
    value = VDD - clock(100 * PS, high=0.40)
    assert duty.high_share(TIME, value, VDD / 2, START, STOP, PERIOD) == pytest.approx(60.0, abs=0.05)


def test_mid_swing_of_a_rail_node():
    # a node on a rail 0.3 V under vdd is judged at its own mid-swing, not at vdd/2
    value = clock(100 * PS, high=0.5, high_level=1.5, edge=200 * PS)
    level, swing = duty.mid_swing(TIME, value, START, STOP)
    assert level == pytest.approx(0.75, abs=1e-6)
    assert swing == pytest.approx(1.5, abs=1e-6)
    assert duty.high_share(TIME, value, level, START, STOP, PERIOD) == pytest.approx(50.0, abs=0.05)
    # read at vdd/2 the same node loses high time
    assert duty.high_share(TIME, value, VDD / 2, START, STOP, PERIOD) < 47


def test_lost_edge_fails():
    value = clock(100 * PS, high=0.45)
    gap = (TIME > 8.0 * PERIOD) & (TIME < 9.0 * PERIOD)
    value[gap] = 0.0
    with pytest.raises(MeasureError):
        duty.high_share(TIME, value, VDD / 2, START, STOP, PERIOD)


def test_runt_fails():
    value = clock(100 * PS, high=0.45)
    runt = (TIME > 8.3 * PERIOD) & (TIME < 8.32 * PERIOD)
    value[runt] = 0.0
    with pytest.raises(MeasureError):
        duty.high_share(TIME, value, VDD / 2, START, STOP, PERIOD)


def test_flat_node_fails():
    with pytest.raises(MeasureError):
        duty.mid_swing(TIME, np.full_like(TIME, 0.9), START, STOP)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        duty.high_share(TIME, clock(0), VDD / 2, START, 30 * PERIOD, PERIOD)


def test_edge_delay_rise_and_fall():
    source = clock(100 * PS, high=0.5)
    # target rises 300 ps and falls 340 ps after the source: high time 40 ps longer
    target = clock(400 * PS, high=0.5 + 40 * PS / PERIOD)
    rise = duty.edge_delay(TIME, source, target, (VDD / 2, VDD / 2), START, STOP, True, PERIOD)
    fall = duty.edge_delay(TIME, source, target, (VDD / 2, VDD / 2), START, STOP, False, PERIOD)
    assert rise == pytest.approx(300 * PS, abs=0.2 * PS)
    assert fall == pytest.approx(340 * PS, abs=0.2 * PS)


def test_edge_delay_sign_and_order():
    early, late = clock(100 * PS), clock(130 * PS)
    assert duty.edge_delay(TIME, early, late, (VDD / 2, VDD / 2), START, STOP, True, PERIOD) == pytest.approx(
        30 * PS, abs=0.2 * PS)
    # the other way round the next edge is a period less 30 ps on
    assert duty.edge_delay(TIME, late, early, (VDD / 2, VDD / 2), START, STOP, True, PERIOD) == pytest.approx(
        PERIOD - 30 * PS, abs=0.2 * PS)


def test_edge_delay_at_each_level():
    # a rail node read at its own mid-swing: the delay to a full-swing node is its edges' offset alone
    source = clock(100 * PS, high_level=1.5, edge=200 * PS)
    target = clock(400 * PS)
    assert duty.edge_delay(TIME, source, target, (0.75, VDD / 2), START, STOP, True, PERIOD) == pytest.approx(
        300 * PS, abs=0.2 * PS)
    # read at vdd/2 the rail node's rising edge is 20 ps later
    assert duty.edge_delay(TIME, source, target, (VDD / 2, VDD / 2), START, STOP, True, PERIOD) == pytest.approx(
        280 * PS, abs=0.2 * PS)


def test_edge_delay_lost_target_fails():
    target = clock(400 * PS)
    target[TIME > 15 * PERIOD] = 0.0
    with pytest.raises(MeasureError):
        duty.edge_delay(TIME, clock(100 * PS), target, (VDD / 2, VDD / 2), START, STOP, True, PERIOD)


def test_folded_phase_sign():
    ref = clock(100 * PS)
    assert duty.folded_phase(TIME, ref, clock(100 * PS + 2 * PERIOD + 20 * PS), VDD / 2, START, STOP,
                             PERIOD) == pytest.approx(20 * PS, abs=0.2 * PS)
    assert duty.folded_phase(TIME, ref, clock(100 * PS + 3 * PERIOD - 20 * PS), VDD / 2, START, STOP,
                             PERIOD) == pytest.approx(-20 * PS, abs=0.2 * PS)


def test_folded_phase_falling_edges():
    ref = clock(100 * PS, high=0.5)
    out = clock(90 * PS, high=0.5 + 30 * PS / PERIOD)
    assert duty.folded_phase(TIME, ref, out, VDD / 2, START, STOP, PERIOD, rising=False) == pytest.approx(
        20 * PS, abs=0.2 * PS)
    assert duty.folded_phase(TIME, ref, out, VDD / 2, START, STOP, PERIOD, rising=True) == pytest.approx(
        -10 * PS, abs=0.2 * PS)


def test_worst_duty_both_orders():
    assert duty.worst_duty([46.0, 52.0]) == 46.0
    assert duty.worst_duty([52.0, 46.0]) == 46.0
    assert duty.worst_duty([54.0, 47.0]) == 54.0
    assert duty.worst_duty([47.0, 54.0]) == 54.0
    with pytest.raises(MeasureError):
        duty.worst_duty([])


def columns(pad_high=0.46, wr_high=0.52):
    """A run's columns: line at 1.5 V swing, pads and fb after it, a steady supply current."""
    line = clock(200 * PS, high=0.5, high_level=1.5)
    table = {
        "time": TIME,
        "v(ref_in)": clock(0),
        "v(xdll.line)": line,
        "v(dqs_pad)": clock(500 * PS, high=pad_high),
        "v(clk_wr)": clock(505 * PS, high=wr_high),
        "v(xdll.fb)": clock(900 * PS),
        "v(xdll.vdd_line)": np.full_like(TIME, 1.52),
        "v(xdll.vdd_coarse)": np.full_like(TIME, 1.52),
        "i(vcore)": np.full_like(TIME, -2e-3),
    }
    return table


def test_figures_known_answers():
    result = duty.figures(columns(), VDD, PERIOD, run_periods=20, window_periods=16)
    assert result["dqs_pad_high_pct"] == pytest.approx(46.0, abs=0.05)
    assert result["clk_wr_high_pct"] == pytest.approx(52.0, abs=0.05)
    assert result["duty_pct"] == pytest.approx(46.0, abs=0.05)
    assert result["line_high_pct"] == pytest.approx(50.0, abs=0.05)
    assert result["line_mid_v"] == pytest.approx(0.75, abs=1e-3)
    assert result["line_to_fb_rise_ps"] == pytest.approx(700.0, abs=0.3)
    assert result["skew_clk_wr_rise_ps"] == pytest.approx(5.0, abs=0.3)
    # clk_wr's falling edge: 505 + 0.52 T against 500 + 0.46 T
    assert result["skew_clk_wr_fall_ps"] == pytest.approx(5.0 + 0.06 * 1250, abs=0.3)
    assert result["power_core_mw"] == pytest.approx(3.6, abs=1e-3)
    assert result["vdd_line_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_figures_missing_vector_fails():
    table = columns()
    del table["v(clk_wr)"]
    with pytest.raises(MeasureError):
        duty.figures(table, VDD, PERIOD, run_periods=20, window_periods=16)


def test_figures_short_run_fails():
    with pytest.raises(MeasureError):
        duty.figures(columns(), VDD, PERIOD, run_periods=26, window_periods=16)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "duty.txt"
    path.write_text("time v(dqs_pad)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(MeasureError):
        duty.read_columns(path)


def test_ramped_selects():
    text = duty.ramped_selects("vsel0 sel0 0 0\nvsel1 sel1 0 1.8\n")
    assert "vsel0 sel0 0 0\n" in text
    assert "vsel1 sel1 0 pwl(0 0 1e-10 0 2.5e-10 1.8)" in text


def test_node_name():
    assert duty.node_name("v(xdll.xdqs.s1)") == "xdqs_s1"
    assert duty.node_name("v(dqs_pad)") == "dqs_pad"
    with pytest.raises(MeasureError):
        duty.node_name("i(vcore)")


def test_corner_setup():
    assert duty.corner_setup("ss_cold")[:2] == (2, 9)
    assert duty.corner_setup("ff_hot_low")[:2] == (1, 13)
    # the sign-off corners come from the lock codes' file, which follows the loop
    coarse, fine, rails = duty.corner_setup("tt")
    assert type(coarse) is int and type(fine) is int
    assert set(rails) == {"vcoarse0", "vline0", "vcopy0"}
    with pytest.raises(MeasureError):
        duty.corner_setup("no_such_corner")
