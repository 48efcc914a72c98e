"""Tests of the code switching bench on synthetic edges and waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import switching  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = 1.25e-9
VDD = 1.8
PS = 1e-12
STEP = 1e-12
CK0 = 1.47e-9
# the loop's select delay: adc_bridge 1 ps, d_cosim 1 ns, half of the 150 ps edge
SELECT = 1.076e-9


def waveform(rises, falls, stop, start_high=False, edge=20 * PS):
    """Time and value of a logic signal whose mid-rail crossings are the given times, on a 1 ps grid."""
    points = [(0.0, VDD if start_high else 0.0)]
    for t, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(t - edge / 2, low), (t + edge / 2, high)]
    points.append((stop, points[-1][1]))
    knots = np.array(points)
    time = np.arange(0, stop, STEP)
    return time, np.interp(time, knots[:, 0], knots[:, 1])


def clock_edges(first, count, period=PERIOD):
    return first + period * np.arange(count)


def ripple(count, size=0.6 * PS):
    """A divider-like pattern that repeats every eight edges."""
    return size * np.array([1, -1, 0.5, 0, -0.5, 1, -1, 0])[np.arange(count) % 8]


# cases and selects

def test_cases_at_the_tt_lock_code():
    found = switching.cases((4, 6))
    assert found == [("fine_down", (4, 6), (4, 5)), ("fine_up", (4, 6), (4, 7)),
                     ("carry_down", (4, 3), (3, 12)), ("carry_up", (4, 15), (5, 6))]


@pytest.mark.parametrize("lock", [(4, 3), (4, 15), (0, 8), (25, 8)])
def test_cases_need_room_each_way(lock):
    with pytest.raises(MeasureError):
        switching.cases(lock)


def test_approaches_reach_the_codes_from_the_other_side():
    assert switching.approaches((7, 8)) == [("down_from_below", (7, 6), (7, 7)), ("lock_from_below", (7, 7), (7, 8)),
                                            ("lock_from_above", (7, 9), (7, 8)), ("up_from_above", (7, 10), (7, 9))]
    for lock in ((7, 4), (7, 14)):
        with pytest.raises(MeasureError):
            switching.approaches(lock)


def side_results(skews, below, above):
    """measure() results of the six runs that reach fine 5, 6 and 7 at lock 6 from each side."""
    names = {"below": ("down_from_below", "lock_from_below", "fine_up"),
             "above": ("fine_down", "lock_from_above", "up_from_above")}
    results = {}
    for side, settled in (("below", below), ("above", above)):
        for name, skew, decision in zip(names[side], skews, settled):
            results[(name, 0.0)] = {"skew_new": skew * PS, "settled": [decision] * 8}
    return results


@pytest.mark.parametrize("below, above, held", [((True, True, False), (True, False, False), (0, 1, 0)),
                                                ((True, False, False), (True, True, False), (0, 1, 0)),
                                                ((True, True, True), (False, False, False), (1, 1, 1))])
def test_sides_find_the_codes_inside_the_hold_band(below, above, held):
    table = switching.sides(side_results((-12.2, -1.0, 9.6), below, above), (4, 6))
    assert [table[code]["held"] for code in (5, 6, 7)] == list(held)
    assert table[6]["skew"] == pytest.approx(-1.0 * PS)
    assert table[5]["below"] == [below[0]] * 8 and table[5]["above"] == [above[0]] * 8


def test_sides_fail_on_a_missing_run_or_two_skews():
    results = side_results((-12.2, -1.0, 9.6), (True, True, False), (True, False, False))
    del results[("lock_from_above", 0.0)]
    with pytest.raises(MeasureError):
        switching.sides(results, (4, 6))
    results = side_results((-12.2, -1.0, 9.6), (True, True, False), (True, False, False))
    results[("up_from_above", 0.0)]["skew_new"] = 11.0 * PS
    with pytest.raises(MeasureError):
        switching.sides(results, (4, 6))


def test_high_wires_follow_the_fine_paths():
    # code = 2b + 5c - 4: code 6 is b 0, c 2 and code 5 is b 2, c 1
    assert switching.high_wires((4, 6)) == {"sel4", "swa2", "swb2"}
    assert switching.high_wires((3, 5)) == {"sel3", "swa1", "swb3"}
    with pytest.raises(MeasureError):
        switching.high_wires((26, 6))


def test_selects_of_a_fine_step():
    text = switching.selects((4, 6), (4, 5))
    assert "aold [d_old d_old d_old] [swa2 swb2 sw_old] fromlogic" in text
    assert "anew [d_new d_new d_new] [swa1 swb3 sw_new] fromlogic" in text
    assert "vsel4 sel4 0 {vdd}" in text
    assert "vsel5 sel5 0 0" in text
    assert "vswa2" not in text and "vswb3" not in text
    assert "vmswa0 mswa0 0 0" in text and "vmon mon_en 0 0" in text


def test_selects_of_a_carry_switch_coarse_and_fine_together():
    text = switching.selects((4, 15), (5, 6))
    # fine 15 is b 2, c 3 and fine 6 is b 0, c 2
    assert "[sel4 swa3 swb5 sw_old]" in text
    assert "[sel5 swa2 swb2 sw_new]" in text


def test_selects_of_one_code_fail():
    with pytest.raises(MeasureError):
        switching.selects((4, 6), (4, 6))


def test_run_names():
    assert switching.run_name("fine_up", 0.25) == "fine_up_025"
    assert switching.run_name("carry_down", 0.0) == "carry_down_000"


# switch instant and logic cycle

def test_switch_instant_known_time():
    time, new = waveform([12.6e-9], [], 20e-9)
    _, old = waveform([], [12.6e-9], 20e-9, start_high=True)
    assert switching.switch_instant(time, new, old, VDD) == pytest.approx(12.6e-9, abs=0.1 * PS)


def test_switch_instant_fails_on_two_switches_or_apart():
    time, new = waveform([5e-9, 12.6e-9], [8e-9], 20e-9)
    _, old = waveform([], [12.6e-9], 20e-9, start_high=True)
    with pytest.raises(MeasureError):
        switching.switch_instant(time, new, old, VDD)
    _, single = waveform([12.6e-9], [], 20e-9)
    _, late = waveform([], [12.605e-9], 20e-9, start_high=True)
    with pytest.raises(MeasureError):
        switching.switch_instant(time, single, late, VDD)


def test_launch_finds_the_cycle_and_checks_the_delay():
    ck = clock_edges(CK0, 30)
    logic = ck[::8] + 55 * PS
    switch = logic[1] + SELECT
    edge, zero = switching.launch(switch, logic, ck, 0.0)
    assert edge == pytest.approx(logic[1])
    assert zero == 8
    later = switch + 0.25 * PERIOD
    assert switching.launch(later, logic, ck, 0.25) == (pytest.approx(logic[1]), 8)


def test_launch_allows_one_time_step_of_bridge_delay():
    ck = clock_edges(CK0, 30)
    logic = ck[::8] + 55 * PS
    assert switching.launch(logic[1] + SELECT + 5 * PS, logic, ck, 0.0)[1] == 8
    with pytest.raises(MeasureError):
        switching.launch(logic[1] + SELECT + 10 * PS, logic, ck, 0.0)
    with pytest.raises(MeasureError):
        switching.launch(logic[1] + SELECT - 10 * PS, logic, ck, 0.0)


def test_launch_fails_on_the_wrong_instant():
    ck = clock_edges(CK0, 30)
    logic = ck[::8] + 55 * PS
    with pytest.raises(MeasureError):
        switching.launch(logic[1] + 2 * SELECT, logic, ck, 0.0)
    with pytest.raises(MeasureError):
        switching.launch(logic[1] + SELECT, logic, ck, 0.25)
    # clk_logic more than half a period after its ck edge
    with pytest.raises(MeasureError):
        switching.launch(logic[1] + SELECT + 0.7 * PERIOD, logic + 0.7 * PERIOD, ck, 0.0)


def test_judged_edge_counts_from_the_first_ck_edge_after_the_switch():
    ck = clock_edges(CK0, 30)
    logic = ck[::8] + 55 * PS
    capture = ck[6::8] + 0.66 * PERIOD
    switch = logic[1] + SELECT
    assert switch < ck[9]
    edge, taken, following = switching.judged(switch, logic[1], 8, ck, capture, logic)
    assert edge == 6
    assert taken == pytest.approx(0.66)
    assert following == pytest.approx(logic[2])
    # half a period later the first ck edge after the switch is edge 10, so edge 14 is the fifth
    edge, _, _ = switching.judged(switch + 0.5 * PERIOD, logic[1], 8, ck, capture, logic)
    assert edge == 5


def test_judged_fails_without_one_capture_edge():
    ck = clock_edges(CK0, 30)
    logic = ck[::8] + 55 * PS
    switch = logic[1] + SELECT
    with pytest.raises(MeasureError):
        switching.judged(switch, logic[1], 8, ck, ck[7::8] + 0.5 * PERIOD, logic)
    with pytest.raises(MeasureError):
        switching.judged(switch, logic[1], 8, ck, np.sort(np.r_[ck[6::8] + 0.3 * PERIOD, ck[6::8] + 0.6 * PERIOD]), logic)
    with pytest.raises(MeasureError):
        switching.judged(switch, logic[1], 8, ck[:14], ck[6::8] + 0.6 * PERIOD, logic)


# edges against their reference

def switched_fb(ck, skew_old=-1 * PS, skew_new=-12 * PS, first=9):
    """fb edges at skew_old before ck[first] and skew_new from it, with the divider's ripple."""
    skews = np.where(np.arange(ck.size) < first, skew_old, skew_new) + ripple(ck.size)
    return ck + skews


def test_slots_are_centred_on_the_offset():
    reference = clock_edges(CK0, 4)
    edges = reference + 600 * PS
    assert [len(each) for each in switching.slots(reference, edges, 600 * PS)] == [1, 1, 1, 1]
    assert switching.slots(reference, edges, 600 * PS)[2] == [pytest.approx(reference[2] + 600 * PS)]
    # centred on the reference edge, the edge 600 ps after it still falls in its slot, but not at -600 ps
    assert [len(each) for each in switching.slots(reference, edges, -600 * PS)] == [0, 1, 1, 1]


def test_settled_offsets_keep_the_divider_pattern():
    ck = clock_edges(CK0, 24)
    fb = switched_fb(ck)
    pattern = switching.settled_offsets(ck, fb)
    assert pattern == pytest.approx(-12 * PS + ripple(24)[-8:], abs=0.01 * PS)


def test_settled_offsets_fail_on_a_missing_or_doubled_edge():
    ck = clock_edges(CK0, 24)
    fb = switched_fb(ck)
    with pytest.raises(MeasureError):
        switching.settled_offsets(ck, np.delete(fb, 20))
    with pytest.raises(MeasureError):
        switching.settled_offsets(ck, np.sort(np.r_[fb, fb[20] + 300 * PS]))
    with pytest.raises(MeasureError):
        switching.settled_offsets(ck[:5], fb[:5])


def test_deviations_known_answers():
    ck = clock_edges(CK0, 20)
    fb = ck - 12 * PS + ripple(20)
    fb[0] += 11 * PS  # still at the old code
    fb = np.delete(fb, 1)  # swallowed
    fb = np.sort(np.r_[fb, ck[3] + 400 * PS])  # runt in the fourth slot
    pattern = switching.settled_offsets(ck, fb)
    found = switching.deviations(ck, fb, pattern)
    assert found[0] == (1, pytest.approx(11 * PS, abs=0.01 * PS))
    assert found[1] == (0, None)
    assert found[2] == (1, pytest.approx(0, abs=0.01 * PS))
    assert found[3] == (2, pytest.approx(0, abs=0.01 * PS))
    assert switching.missing_extra(found) == (1, 1)


def test_deviations_match_the_divider_phase():
    # an edge one phase off would be 1.2 to 2 ps out against this ripple
    ck = clock_edges(CK0, 20)
    fb = ck - 12 * PS + ripple(20)
    pattern = switching.settled_offsets(ck, fb)
    assert all(abs(offset) < 0.01 * PS for _, offset in switching.deviations(ck, fb, pattern))
    shifted = switching.deviations(ck, fb, np.roll(pattern, 1))
    assert max(abs(offset) for _, offset in shifted) > 1 * PS


@pytest.mark.parametrize("order", [(3 * PS, -30 * PS), (-30 * PS, 3 * PS)])
def test_deviations_take_the_edge_nearest_the_pattern(order):
    ck = clock_edges(CK0, 12)
    fb = ck - 5 * PS
    extra = np.sort(np.r_[np.delete(fb, 2), ck[2] - 5 * PS + np.array(order)])
    pattern = np.full(8, -5 * PS)
    count, offset = switching.deviations(ck, extra, pattern)[2]
    assert count == 2
    assert offset == pytest.approx(3 * PS, abs=0.01 * PS)


def entries(offsets_ps, count=20):
    """Deviations with the given offsets first, then settled ones; None for a missing edge."""
    result = [(0, None) if value is None else (1, value * PS) for value in offsets_ps]
    return result + [(1, 0.1 * PS)] * (count - len(result))


def test_settled_from_known_answers():
    assert switching.settled_from(entries([11.1, None, 0.2])) == 3
    assert switching.settled_from(entries([0.3, -0.9])) == 1
    # the sign does not matter, and 1 ps is the line
    assert switching.settled_from(entries([0.1, -1.5, 0.2])) == 3
    assert switching.settled_from(entries([0.1, 1.5, 0.2])) == 3
    assert switching.settled_from(entries([2.0, 0.9])) == 2


@pytest.mark.parametrize("first, later", [(25.0, 1.2), (1.2, 25.0)])
def test_settled_from_takes_the_last_edge_outside(first, later):
    assert switching.settled_from(entries([first, 0.1, 0.1, later, 0.1])) == 5


def test_settled_from_counts_an_extra_edge_as_unsettled():
    found = entries([0.1, 0.1])
    found[2] = (2, 0.1 * PS)
    assert switching.settled_from(found) == 4


def test_settled_from_fails_when_fb_never_settles():
    with pytest.raises(MeasureError):
        switching.settled_from(entries([0.1] * 9 + [3.0]))
    with pytest.raises(MeasureError):
        switching.settled_from(entries([], count=10))


# pulses

def test_runts_known_width_and_level():
    rises = [1e-9, 2.25e-9, 3.0e-9, 4.75e-9]
    falls = [1.625e-9, 2.39e-9, 3.625e-9, 5.375e-9]
    time, value = waveform(rises, falls, 7e-9)
    found = switching.runts(time, value, VDD, 0.5e-9)
    assert len(found) == 1
    begin, width, level = found[0]
    assert begin == pytest.approx(2.25e-9, abs=0.1 * PS)
    assert width == pytest.approx(140 * PS, abs=0.5 * PS)
    assert level == "high"


def test_runts_low_pulse_and_start():
    rises = [1e-9, 2.0e-9]
    falls = [1.9e-9, 2.6e-9]
    time, value = waveform(rises, falls, 4e-9)
    assert switching.runts(time, value, VDD, 0.5e-9) == [(pytest.approx(1.9e-9, abs=0.1 * PS),
                                                          pytest.approx(100 * PS, abs=0.5 * PS), "low")]
    assert switching.runts(time, value, VDD, 1.95e-9) == []


@pytest.mark.parametrize("widths", [(100 * PS, 200 * PS), (200 * PS, 100 * PS)])
def test_runts_lists_every_one_in_time_order(widths):
    rises = [1e-9, 3e-9]
    falls = [1e-9 + widths[0], 3e-9 + widths[1]]
    time, value = waveform(rises, falls, 5e-9)
    found = switching.runts(time, value, VDD, 0)
    assert [round(width / PS) for _, width, _ in found] == [round(w / PS) for w in widths]


# decisions

def hold_wave(levels, ck, stop):
    """A latch output that takes levels[k] (True high) 100 ps after ck[k]."""
    rises, falls, state = [], [], levels[0]
    for edge, level in zip(ck[1:], levels[1:]):
        if level != state:
            (rises if level else falls).append(edge + 100 * PS)
            state = level
    return waveform(rises, falls, stop, start_high=levels[0])


def test_decisions_read_the_latch():
    ck = clock_edges(CK0, 10)
    levels = [False, False, True, True, False, True, True, True, False, False]
    time, hold = hold_wave(levels, ck, 14e-9)
    assert switching.decisions(time, hold, ck, VDD, 0.66) == levels
    # read before the latch turns, each decision is the one before
    assert switching.decisions(time, hold, ck, VDD, 0.05) == levels[:1] + levels[:-1]


def test_decisions_fail_past_the_end_or_at_mid_rail():
    ck = clock_edges(CK0, 10)
    time, hold = hold_wave([True] * 10, ck, 13e-9)
    with pytest.raises(MeasureError):
        switching.decisions(time, hold, ck, VDD, 0.66)
    with pytest.raises(MeasureError):
        switching.decisions(time, np.full_like(time, VDD / 2), ck[:4], VDD, 0.66)
    with pytest.raises(MeasureError):
        switching.decisions(time, hold, [], VDD, 0.66)


def test_wrong_decisions_by_divider_phase():
    settled = [True, True, True, True, True, True, False, True]
    after = [False, False, True] + settled
    # edges 1 to 3 have the phases of edges 9 to 11: True, False, True
    assert switching.wrong_decisions(after, settled) == [1]
    assert switching.wrong_decisions((settled * 2)[3:], settled) == []


def test_level_at():
    time, value = waveform([2e-9], [], 5e-9)
    assert switching.level_at(time, value, 1e-9, VDD, "early") is False
    assert switching.level_at(time, value, 3e-9, VDD, "early") is True
    with pytest.raises(MeasureError):
        switching.level_at(time, value, 2e-9, VDD, "early")
    with pytest.raises(MeasureError):
        switching.level_at(time, value, 6e-9, VDD, "early")


def test_skew_before_the_switch():
    ck = clock_edges(CK0, 20)
    fb = switched_fb(ck, skew_old=-1 * PS, skew_new=-12 * PS, first=9) - ripple(20)
    assert switching.skew_before(ck, fb, 8) == pytest.approx(-1 * PS, abs=0.01 * PS)
    # edges 6 to 9, one of them after the step
    assert switching.skew_before(ck, fb, 9) == pytest.approx(-3.75 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        switching.skew_before(ck, fb, 2)


# one run, end to end

def run_table(drop_vector=None):
    """A fine step down at tt. ck edge 1 after the switch (index 9) still sees the old code's fb edge,
    fb swallows the edge at ck edge 2 and the pad the one at ref_in edge 1, and the detector turns
    early from ck edge 2. ref_in edge 1 after the switch is index 10."""
    stop = 38e-9
    ck = clock_edges(CK0, 29)
    logic = ck[::8] + 55 * PS
    switch = logic[1] + SELECT
    ref = ck - 230 * PS
    fb = np.delete(switched_fb(ck, skew_old=-1 * PS, skew_new=-12 * PS, first=10), 10)
    pad = np.delete(ref + np.where(np.arange(ck.size) < 11, 11 * PS, 0.0), 10)
    levels = [False] * 10 + [True] * (ck.size - 10)
    table = {}
    time, table["v(ref_in)"] = waveform(ref, ref + PERIOD / 2, stop)
    _, table["v(xdll.ck)"] = waveform(ck, ck + PERIOD / 2, stop)
    _, table["v(xdll.fb)"] = waveform(fb, np.delete(ck + PERIOD / 2, 9), stop)
    _, table["v(xdll.xpd.hold)"] = hold_wave(levels, ck, stop)
    _, table["v(dqs_pad)"] = waveform(pad, np.delete(ref + PERIOD / 2, 9), stop)
    _, table["v(clk_logic)"] = waveform(logic, logic + 4 * PERIOD, stop)
    capture = ck[6::8] + 0.66 * PERIOD
    _, table["v(xdll.clk_capture)"] = waveform(capture, capture + 0.3 * PERIOD, stop)
    # the capture flop passes the latch at each clk_capture edge
    early_rises = [edge for edge in capture if edge > switch]
    _, table["v(early)"] = waveform(early_rises[:1], [], stop)
    _, table["v(sw_new)"] = waveform([switch], [], stop)
    _, table["v(sw_old)"] = waveform([], [switch], stop, start_high=True)
    table["time"] = time
    if drop_vector:
        del table[drop_vector]
    return table, switch


def test_measure_one_run():
    table, switch = run_table()
    result = switching.measure(table, VDD, 0.0)
    assert result["switch"] == pytest.approx(switch, abs=0.1 * PS)
    assert result["select_delay"] == pytest.approx(SELECT, abs=0.1 * PS)
    assert result["logic_delay"] == pytest.approx(55 * PS, abs=0.1 * PS)
    assert result["switch_to_ck"] == pytest.approx(PERIOD - 55 * PS - SELECT, abs=0.1 * PS)
    assert result["fb_missing_extra"] == (1, 0)
    assert result["pad_missing_extra"] == (1, 0)
    assert result["fb"][0] == (1, pytest.approx(11 * PS, abs=0.05 * PS))
    assert result["fb"][1] == (0, None)
    assert result["fb_settled_from"] == 3
    assert result["skew_old"] == pytest.approx(-1 * PS + np.mean(ripple(9)[-4:]), abs=0.05 * PS)
    assert result["pad"][0] == (0, None)
    assert result["pad"][1] == (1, pytest.approx(0, abs=0.05 * PS))
    assert result["skew_new"] == pytest.approx(-12 * PS, abs=0.05 * PS)
    assert result["before"] == [False] * 4
    assert result["after"][:2] == [False, True] and result["settled"] == [True] * 8
    assert result["wrong"] == [1]
    assert result["judged_edge"] == 6
    assert result["taken"] is True and result["decided"] is True
    assert result["judged_settled"] == 1
    assert result["fb_runts"] == [] and result["pad_runts"] == []


def test_measure_fails_on_a_missing_vector():
    table, _ = run_table(drop_vector="v(early)")
    with pytest.raises(MeasureError):
        switching.measure(table, VDD, 0.0)


def test_measure_fails_on_the_wrong_instant():
    table, _ = run_table()
    with pytest.raises(MeasureError):
        switching.measure(table, VDD, 0.5)


def test_report_lines_and_figures():
    table, _ = run_table()
    result = switching.measure(table, VDD, 0.0)
    lines, figures = switching.report("fine_down", (4, 6), (4, 5), 0.0, result, 3.7)
    assert lines[0].startswith("fine_down_000: coarse 4 fine 6 to coarse 4 fine 5")
    assert "+11.0 miss +0.0" in lines[2]
    assert "other than settled at 1" in lines[6]
    assert figures["fine_down_000_fb_missing"] == 1
    assert figures["fine_down_000_judged_edge"] == 6
    assert figures["fine_down_000_judged_settled"] == 1
