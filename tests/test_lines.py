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
PERIOD = lines.PERIOD
EDGE = 20e-12
STEP = 10e-12
REF = 0.44e-9          # first rb rising edge
SOURCE = 0.2e-9        # reference edges leave the source at SOURCE + n PERIOD
FINE_SWITCH = 0.475e-9  # mid-rail of a fine switch after a source edge, rb high
COARSE_SWITCH = 1.1e-9  # mid-rail of a coarse switch after a source edge, rb low
SCRIPT = os.path.join(HERE, "..", "bench", "lines.py")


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


def pulses(t, rises, falls, start_high=False):
    """Rail-to-rail wave through the given rising and falling mid-rail times."""
    v = np.full_like(t, 1.0 if start_high else 0.0)
    for x in rises:
        v += np.clip((t - x) / EDGE + 0.5, 0, 1)
    for x in falls:
        v -= np.clip((t - x) / EDGE + 0.5, 0, 1)
    return VDD * v


def steps(t, switches, levels):
    """Select held at levels[k] (0 or 1) in window k, with 150 ps edges centred on the switches."""
    v = np.full_like(t, float(levels[0]))
    for s, before, after in zip(switches, levels[:-1], levels[1:]):
        v += (after - before) * np.clip((t - s) / 150e-12 + 0.5, 0, 1)
    return VDD * v


def delay(t, ref, target, rising=True, target_rising=True):
    """Delay of the last edge pair from the start of a run, at mid-rail."""
    return lines.paired_delay(lines.crossings(t, ref, VDD / 2, rising),
                              lines.crossings(t, target, VDD / 2, target_rising))


def write(path, t, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[n] for n in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


RAILS = {"v(vdd_coarse)": 1.58, "v(vdd_line)": 1.52, "v(vdd_copy)": 1.65}


def line_waves(t, switches, delay_of, entry=0.3e-9, buffer=50e-12, td_a=100e-12, lost=None, extra=None,
               drift=0.0, rails=None, bump=None):
    """rb, cin, fout, fb, xf.a2 and the rails of a line whose code changes at the switches.

    delay_of(k) is the rb-to-fb delay in window k, taken by an edge that enters the fine cell
    (entry after rb) in that window. drift (s/s) moves the coarse line's delay, and so entry and
    fb, with time. lost drops the output pulse of one rb edge (its index); extra adds a 100 ps
    output pulse at that time. rails(t) gives the rails, held at RAILS by default. bump = (a, q)
    adds a q**j to the delay of the j-th edge of each window, as a rail settling after a switch."""
    bounds = np.concatenate([[-1.0], switches, [1.0]])
    ref = REF + PERIOD * np.arange(int((t[-1] - REF) / PERIOD) + 1)
    window = np.searchsorted(bounds, ref + entry) - 1
    taken = np.array([delay_of(k) for k in window]) + drift * ref
    if bump is not None:
        position = np.array([np.sum(window[:i] == window[i]) for i in range(len(window))])
        taken = taken + bump[0] * bump[1] ** position
    entered = entry + drift * ref
    rise, fall = ref + taken, ref + PERIOD / 2 + taken
    keep = np.ones(len(ref), bool)
    if lost is not None:
        keep[lost] = False
    rise, fall = list(rise[keep]), list(fall[keep])
    if extra is not None:
        rise.append(extra)
        fall.append(extra + 100e-12)
    rise, fall = np.array(rise), np.array(fall)
    waves = {
        "v(rb)": pulses(t, ref, ref + PERIOD / 2),
        "v(cin)": pulses(t, ref + PERIOD / 2 + entered, ref + entered, start_high=True),
        "v(fout)": pulses(t, fall - buffer, rise - buffer, start_high=True),
        "v(fb)": pulses(t, rise, fall),
        "v(xf.a2)": pulses(t, fall - buffer - 4 * td_a, rise - buffer - 4 * td_a, start_high=True),
    }
    levels = rails(t) if rails else {name: np.full_like(t, v) for name, v in RAILS.items()}
    waves.update(levels)
    return waves


# fine bench run: the schedule of bench/fine.sp

# corner of the synthetic runs, with eight periods in every window but the first
PROCESS = "ss"
PLAN = lines.fine_windows(PROCESS)


def fine_switches(plan=PLAN):
    """Mid-rail switch times: the first window's periods, then each window's."""
    periods = lines.FIRST_PERIODS + np.concatenate([[0], np.cumsum([w[2] for w in plan[1:-1]])])
    return SOURCE + FINE_SWITCH + periods * PERIOD


# lock coarse code and its neighbour of the synthetic runs
LOCK = (1, 2)


def fine_delay(code, role, base=1.5e-9, dt1=20e-12, dt2=50e-12, coarse_step=100e-12, extra=None, lock=LOCK):
    """Delay at a fine code, at the lock coarse code (role 0) or its neighbour (role 1)."""
    b, c = lines.FINE_PATHS[code]
    sign = 1 if lock[1] > lock[0] else -1
    return base + b * dt1 + c * dt2 + role * sign * coarse_step + (extra or {}).get(code, 0)


def figures(folder, lock=LOCK, process=PROCESS):
    return lines.fine_figures(str(folder), lock, process)


def fine_run(folder, plan=None, lost=None, spurious=None, drift=0.0, rails=None, settling=None, bump=None,
             lock=LOCK, entry=0.3e-9, **delays):
    """settling(k) adds to the delay of the k-th reference edge, as a rail settling would."""
    plan = plan or PLAN
    switches = fine_switches(plan)
    # the deck's run ends at the last window's end, 0.6 ns after a source edge
    t = np.arange(0, SOURCE + 0.4e-9 + (lines.FIRST_PERIODS + sum(w[2] for w in plan[1:])) * PERIOD, STEP)
    cols = line_waves(t, switches, lambda k: fine_delay(plan[k][0], plan[k][1], lock=lock, **delays),
                      entry=entry, lost=lost, extra=spurious, drift=drift, rails=rails, bump=bump)
    if settling is not None:
        ref = lines.crossings(t, cols["v(rb)"], VDD / 2, True)
        fb = lines.crossings(t, cols["v(fb)"], VDD / 2, True)
        moved = fb + np.array([settling(k) for k in range(len(fb))])
        cols["v(fb)"] = pulses(t, moved, moved + PERIOD / 2)
        assert len(ref) >= len(fb)
    for i in range(5):
        cols[f"v(swa{i})"] = steps(t, switches, [lines.FINE_PATHS[w[0]][1] == i for w in plan])
    for i in range(1, 7):
        cols[f"v(swb{i})"] = steps(t, switches, [sum(lines.FINE_PATHS[w[0]]) == i for w in plan])
    cols["coarse_code"] = steps(t, switches, [lock[w[1]] for w in plan]) / VDD
    cols["coarse_hot"] = np.ones_like(t)
    write(os.path.join(folder, "fine.txt"), t, cols)
    return folder


def window_edge(plan, window, index=0):
    """Index among all rb edges of an edge of a window."""
    return sum(w[2] for w in plan[:window]) + index


# edges

def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert lines.crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert lines.crossings(t, v, 0.25, False) == pytest.approx([2.75])


def test_delay_longer_than_a_period():
    t = np.arange(0, 6e-9, 1e-12)
    assert delay(t, square(t, 0), square(t, 1.7e-9)) == pytest.approx(1.7e-9, abs=0.05e-12)


def test_delay_picks_the_asked_edge():
    t = np.arange(0, 6e-9, 1e-12)
    # high time 40%: falling edges arrive 0.125 ns before a 50% clock's would
    target = square(t, 1.0e-9, high=0.4)
    rise = delay(t, square(t, 0), target)
    fall = delay(t, square(t, 0), target, rising=False, target_rising=False)
    assert rise == pytest.approx(1.0e-9, abs=0.05e-12)
    assert fall == pytest.approx(0.875e-9, abs=0.05e-12)


def test_lost_edge_fails():
    t = np.arange(0, 6e-9, 1e-12)
    target = square(t, 0.3e-9)
    target[(t > 1.6e-9) & (t < 2.2e-9)] = 0
    with pytest.raises(lines.BenchError):
        delay(t, square(t, 0), target)


def test_negative_delay_fails():
    t = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(lines.BenchError):
        delay(t, square(t, 0.3e-9), square(t, 0))


@pytest.mark.parametrize("out, found", [(1.1e-9, 1.05e-9), (1.7e-9, None), (1.06e-9, 1.05e-9),
                                        (0.9e-9, 0.8e-9)])
def test_exit_time_is_the_last_fine_edge_within_half_a_period(out, found):
    leave = np.array([0.2e-9, 0.8e-9, 1.05e-9])
    assert lines.exit_time(leave, out) == (None if found is None else pytest.approx(found))


# fine bench

def test_fine_known_answers(tmp_path):
    f = figures(fine_run(tmp_path))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["coarse_step_fine_steps"] == pytest.approx(10, abs=0.01)
    assert f["cover_steps"] == pytest.approx(2, abs=0.01)
    assert f["monotonic"] == 1
    assert f["dnl_steps"] == pytest.approx(0, abs=0.01)
    assert f["td_ps"] == pytest.approx(100, abs=0.05)
    # 1.5 ns from rb at b = c = 0, entered 0.3 ns after rb, less eight stages of 100 ps
    assert f["fixed_ps"] == pytest.approx(400, abs=0.05)
    assert f["dt1_ratio"] == pytest.approx(0.2, abs=0.001)
    assert f["dt2_ratio"] == pytest.approx(0.5, abs=0.001)
    # only the loop's codes are in the run
    assert f["code3_ps"] == pytest.approx(1570, abs=0.05)
    assert f["code15_ps"] - f["code3_ps"] == pytest.approx(120, abs=0.05)
    assert "code2_ps" not in f and "code16_ps" not in f


def test_fine_fixed_delay_follows_the_base_not_the_steps(tmp_path):
    f = figures(fine_run(tmp_path, base=1.65e-9, dt1=22e-12, dt2=51e-12))
    assert f["fixed_ps"] == pytest.approx(550, abs=0.05)


def test_fine_ratios_follow_the_chains(tmp_path):
    f = figures(fine_run(tmp_path, dt1=22e-12, dt2=51e-12))
    assert f["dt1_ratio"] == pytest.approx(0.22, abs=0.001)
    assert f["dt2_ratio"] == pytest.approx(0.51, abs=0.001)
    # steps alternate 51-44 = 7 and 66-51 = 15 ps around a mean of 124/12 ps over codes 3 to 15
    assert f["dnl_steps"] == pytest.approx(15 / (124 / 12) - 1, abs=0.002)


@pytest.mark.parametrize("extra, worst", [({5: 2e-12, 12: -4e-12}, 0.4),
                                          ({5: -4e-12, 12: 2e-12}, 0.4),
                                          ({4: 1e-12}, 0.1)])
def test_fine_dnl_finds_the_worst_step(tmp_path, extra, worst):
    f = figures(fine_run(tmp_path, extra=extra))
    assert f["dnl_steps"] == pytest.approx(worst, abs=0.005)
    assert f["monotonic"] == 1


@pytest.mark.parametrize("code", [4, 10, 15])
def test_fine_non_monotonic(tmp_path, code):
    f = figures(fine_run(tmp_path, extra={code: -12e-12}))
    assert f["monotonic"] == 0


def test_fine_swapped_codes_are_caught(tmp_path):
    # codes 6 and 7 trade delays, 1.60 and 1.61 ns: steps of 20, -10 and 20 ps
    f = figures(fine_run(tmp_path, extra={6: 10e-12, 7: -10e-12}))
    assert f["monotonic"] == 0
    assert f["dnl_steps"] == pytest.approx(2.0, abs=0.005)


def test_fine_short_coarse_step_lowers_cover(tmp_path):
    f = figures(fine_run(tmp_path, coarse_step=115e-12))
    assert f["cover_steps"] == pytest.approx(0.5, abs=0.01)
    assert f["coarse_step_fine_steps"] == pytest.approx(11.5, abs=0.01)


def test_fine_coarse_step_of_wrong_sign_fails(tmp_path):
    with pytest.raises(lines.BenchError):
        figures(fine_run(tmp_path, coarse_step=-100e-12))


def test_fine_steps_ignore_coarse_line_drift(tmp_path):
    # the coarse line slows by 0.1 ps a nanosecond, as vdd_coarse settles; the steps, timed from
    # the fine cell's input, keep 10 ps, while the table from ref drifts with it
    f = figures(fine_run(tmp_path, drift=1e-4))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["dnl_steps"] == pytest.approx(0, abs=0.01)
    assert (f["code15_ps"] - f["code3_ps"]) / 12 > 10.3


def test_fine_coarse_drift_beyond_a_picosecond_an_edge_fails(tmp_path):
    # 1.5 ps an edge in the delays from ref, as if vdd_coarse had not settled at all
    with pytest.raises(lines.BenchError, match="do not settle"):
        figures(fine_run(tmp_path, drift=1.2e-3))


def test_supply_is_the_settled_high_level_of_rb(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    table = lines.read_table(str(path))
    rb = table["v(rb)"]
    # a 60 mV overshoot on every rising edge of rb
    rising = np.concatenate([[False], np.diff(rb) > 0])
    table["v(rb)"] = rb + 0.06 * np.convolve(rising, np.ones(3), "same").clip(0, 1)
    assert lines.supply_level(table, str(path)) == pytest.approx(VDD, abs=1e-9)
    table["v(rb)"] = rb * 0.5
    with pytest.raises(lines.BenchError, match="logic high"):
        lines.supply_level(table, str(path))


def test_fine_rail_figures(tmp_path):
    # vdd_coarse drops 5 mV at the switch to the neighbouring coarse code
    switch = fine_switches()[lines.AROUND_COARSE[0] - 1]

    def rails(t):
        return {"v(vdd_coarse)": 1.58 - 0.005 * (t > switch), "v(vdd_line)": np.full_like(t, 1.52),
                "v(vdd_copy)": np.full_like(t, 1.65)}
    f = figures(fine_run(tmp_path, rails=rails))
    assert f["line_rail_v"] == pytest.approx(1.52, abs=1e-6)
    assert f["line_drop_mv"] == pytest.approx(280, abs=0.01)
    assert f["coarse_rail_step_mv"] == pytest.approx(-5, abs=0.01)
    assert f["copy_rail_v"] == pytest.approx(1.65, abs=1e-6)


def test_fine_rail_drift_is_the_spread_over_the_codes(tmp_path):
    def rails(t):
        return {"v(vdd_coarse)": 1.58 + 0.1 * t / 1e-6, "v(vdd_line)": 1.52 - 0.05 * t / 1e-6,
                "v(vdd_copy)": np.full_like(t, 1.65)}
    f = figures(fine_run(tmp_path, rails=rails))
    # the timed edges at coarse code 1 run from about 10 to 140 ns
    assert 12 < f["coarse_rail_drift_mv"] < 14
    assert 6 < f["line_rail_spread_mv"] < 7


def test_fine_settled_first_window_passes(tmp_path):
    f = figures(fine_run(tmp_path, settling=lambda k: 100e-12 * np.exp(-k / 1.5)))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("amplitude", [-25e-12, 40e-12])
def test_fine_settling_after_each_switch_is_extrapolated(tmp_path, amplitude):
    # every window starts 25 ps fast (or 40 ps slow) and closes in by 0.6 an edge, as vdd_line
    # does after a switch; the settled delays keep their 10 ps steps
    f = figures(fine_run(tmp_path, bump=(amplitude, 0.6)))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["dnl_steps"] == pytest.approx(0, abs=0.002)
    assert f["code3_ps"] == pytest.approx(1570, abs=0.05)


def test_fine_first_window_still_settling_fails(tmp_path):
    with pytest.raises(lines.BenchError, match="do not settle"):
        figures(fine_run(tmp_path, settling=lambda k: 2e-12 * k))


def test_fine_window_moving_steadily_fails(tmp_path):
    # a delay that grows by 1.5 ps an edge closes in on nothing
    with pytest.raises(lines.BenchError, match="do not settle"):
        figures(fine_run(tmp_path, settling=lambda k: 1.5e-12 * k))


def test_fine_slow_drift_is_taken_as_it_is(tmp_path):
    # 0.5 ps an edge, as the rails drift at ss; the last delays are taken and the step reported
    f = figures(fine_run(tmp_path, settling=lambda k: 0.5e-12 * k))
    assert f["settle_last_step_ps"] == pytest.approx(0.5, abs=0.01)


def test_fine_missing_rail_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    table = lines.read_table(str(path))
    del table["v(vdd_line)"]
    write(path, table.pop("time"), table)
    with pytest.raises(lines.BenchError, match="vdd_line"):
        figures(tmp_path)


def expected_margin(**delays):
    """Smallest time from the last timed edge leaving the fine cell (50 ps before fb) to the next switch."""
    plan, switches = PLAN, fine_switches()
    margins = []
    for k in range(len(plan) - 1):
        if plan[k][3] and plan[k + 1][0] != plan[k][0]:
            edges = REF + np.array([window_edge(plan, k, i) for i in range(plan[k][2])]) * PERIOD
            exits = edges + fine_delay(*plan[k][:2], **delays) - 50e-12
            margins.append(switches[k] - exits[exits < switches[k]][-1])
    return min(margins) * 1e12


def test_fine_switch_margin(tmp_path):
    f = figures(fine_run(tmp_path))
    assert f["switch_margin_ps"] == pytest.approx(expected_margin(), abs=0.05)
    # code 8 at the neighbour coarse code leaves last, its sixth edge 1.015 + 5 x 1.25 + 1.67 ns after its switch
    assert f["switch_margin_ps"] == pytest.approx(10000 - 1015 - 6250 - 1720 + 50, abs=0.05)


@pytest.mark.parametrize("extra", [{17: 300e-12, 5: 200e-12}, {17: 200e-12, 5: 300e-12}])
def test_fine_switch_margin_is_the_smallest(tmp_path, extra):
    f = figures(fine_run(tmp_path, extra=extra))
    assert f["switch_margin_ps"] == pytest.approx(expected_margin(extra=extra), abs=0.05)


def test_fine_edge_caught_by_the_next_switch_fails(tmp_path):
    with pytest.raises(lines.BenchError, match="next switch"):
        figures(fine_run(tmp_path, base=6.8e-9))


@pytest.mark.parametrize("window, index", [(0, 3), (7, 0), (13, 2)])
def test_fine_lost_edge_fails(tmp_path, window, index):
    lost = window_edge(PLAN, window, index)
    with pytest.raises(lines.BenchError):
        figures(fine_run(tmp_path, lost=lost))


def test_fine_extra_edge_fails(tmp_path):
    window = 7
    edge = REF + window_edge(PLAN, window, 1) * PERIOD
    spurious = edge + fine_delay(PLAN[window][0], 0) - 0.4e-9
    with pytest.raises(lines.BenchError, match="edges within half a period"):
        figures(fine_run(tmp_path, spurious=spurious))


def test_fine_garbled_edge_of_the_next_switch_after_a_coarse_step_back(tmp_path):
    # after the step back an edge comes 250 ps ahead of the window before's delay, and an edge
    # that leaves the cell after the next fine switch lands within half a period of it
    plan = PLAN
    window = next(k for k in range(1, len(plan)) if plan[k - 1][1] == 1 and plan[k][1] == 0)
    end = fine_switches()[window]
    first = window_edge(plan, window)
    for base in np.arange(1.5e-9, 2.75e-9, 10e-12):
        before = fine_delay(plan[window - 1][0], 1, base=base, coarse_step=250e-12)
        now = fine_delay(plan[window][0], 0, base=base, coarse_step=250e-12)
        refs = REF + PERIOD * np.arange(first, first + plan[window][2])
        hits = [r for r in refs if r + 0.3e-9 < end and end - 0.45e-9 < r + before < end]
        if hits and before - now > 0.2e-9:
            break
    else:
        pytest.fail("no edge of the window lands before the switch")
    spurious = hits[0] + before + 0.55e-9
    assert spurious - 50e-12 > end
    (tmp_path / "clean").mkdir()
    (tmp_path / "garbled").mkdir()
    clean = figures(fine_run(tmp_path / "clean", base=base, coarse_step=250e-12))
    garbled = figures(fine_run(tmp_path / "garbled", base=base, coarse_step=250e-12, spurious=spurious))
    assert garbled == clean


def test_fine_extra_edge_before_the_next_switch_still_fails(tmp_path):
    plan = PLAN
    window = next(k for k in range(1, len(plan)) if plan[k - 1][1] == 1 and plan[k][1] == 0)
    edge = REF + window_edge(plan, window, 2) * PERIOD
    spurious = edge + fine_delay(plan[window][0], 0, coarse_step=250e-12) - 0.4e-9
    with pytest.raises(lines.BenchError, match="edges within half a period"):
        figures(fine_run(tmp_path, coarse_step=250e-12, spurious=spurious))


def test_fine_windows_out_of_order_fail(tmp_path):
    plan = list(PLAN)
    plan[5], plan[6] = plan[6], plan[5]
    with pytest.raises(lines.BenchError, match="expected"):
        figures(fine_run(tmp_path, plan=plan))


def test_fine_two_selects_high_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    table = lines.read_table(str(path))
    table["v(swa3)"][:2000] = VDD
    write(path, table.pop("time"), table)
    with pytest.raises(lines.BenchError):
        figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    text = path.read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(lines.BenchError):
        figures(tmp_path)


def test_file_without_names_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(lines.BenchError):
        figures(tmp_path)


def test_cut_short_run_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    text = path.read_text().split("\n")
    path.write_text("\n".join(text[:len(text) // 2]))
    with pytest.raises(lines.BenchError):
        figures(tmp_path)


def test_command_fails_on_missing_input(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "fine", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


def without_signoff():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


def test_command_prints_figures(tmp_path):
    # the corner comes from the deck's first line and the lock code from the project's table
    lock = lines.lock_coarse("ss")
    fine_run(tmp_path, lock=lock, coarse_step=120e-12)
    (tmp_path / "run.sp").write_text("* run at ss, 1.71 V, 125 C\n")
    run = subprocess.run([sys.executable, SCRIPT, "fine", str(tmp_path)], capture_output=True, text=True,
                         env=without_signoff())
    assert run.returncode == 0, run.stderr
    said = [line for line in run.stdout.strip().split("\n") if " = " not in line]
    assert said == ["fine codes judged: 3 to 15, the loop's codes, for the step, the span, monotonicity and DNL; "
                    "code 8 at the neighbouring coarse code for the coarse step"]
    printed = dict(line.split(" = ") for line in run.stdout.strip().split("\n") if " = " in line)
    assert float(printed["step_ps"]) == pytest.approx(10, abs=0.01)
    assert float(printed["coarse_step_fine_steps"]) == pytest.approx(12, abs=0.01)
    assert float(printed["lock_coarse_code"]) == lock[0]


def test_command_without_a_corner_fails(tmp_path):
    fine_run(tmp_path)
    run = subprocess.run([sys.executable, SCRIPT, "fine", str(tmp_path)], capture_output=True, text=True,
                         env=without_signoff())
    assert run.returncode != 0
    assert run.stdout == ""


# the lock coarse code

def lock_table(tmp_path, text):
    path = tmp_path / "lock.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("process, pair", [("tt", (6, 7)), ("ff", (3, 4)), ("ss", (25, 24))])
def test_lock_coarse_reads_the_corner(tmp_path, process, pair):
    path = lock_table(tmp_path, "[tt]\ncoarse = 6\nfine = 10\n[ff]\ncoarse = 3\nfine = 4\n"
                                "[ss]\ncoarse = 25\nfine = 12\n")
    assert lines.lock_coarse(process, path) == pair


@pytest.mark.parametrize("text", ["[tt]\nfine = 10\n", "[tt]\ncoarse = 26\n", "[tt]\ncoarse = 6.0\n",
                                  "[ff]\ncoarse = 3\n", "[tt\ncoarse = 6\n"])
def test_lock_coarse_missing_or_garbled_fails(tmp_path, text):
    with pytest.raises(lines.BenchError):
        lines.lock_coarse("tt", lock_table(tmp_path, text))


def test_codes_are_written_for_the_deck(tmp_path):
    path = lock_table(tmp_path, "[ff]\ncoarse = 3\nfine = 4\n[tt]\ncoarse = 6\nfine = 10\n")
    (tmp_path / "run.sp").write_text("* run at ff, 1.89 V, -40 C, res low, cap low\n.param x=1\n")
    old = os.environ.pop("SIGNOFF_PROCESS", None)
    try:
        assert lines.write_codes(str(tmp_path), path) == (3, 4)
    finally:
        if old is not None:
            os.environ["SIGNOFF_PROCESS"] = old
    text = (tmp_path / "codes.raw").read_text().split("\n")
    names = [line.split()[1] for line in text[text.index("Variables:") + 1:text.index("Values:")]]
    values = [float(v.split()[-1]) for v in text[text.index("Values:") + 1:] if v.strip()]
    # ff: eight periods a window; the run ends 0.6 ns after a source edge, 10 + 13 x 8 periods on
    assert dict(zip(names, values)) == {"kc": 3, "kn": 4, "win": 8, "wcs": 8,
                                        "tstop": pytest.approx(0.6e-9 + 114 * PERIOD, rel=1e-6)}


def test_codes_without_a_corner_fail(tmp_path):
    (tmp_path / "run.sp").write_text(".param x=1\n")
    old = os.environ.pop("SIGNOFF_PROCESS", None)
    try:
        with pytest.raises(lines.BenchError, match="no corner"):
            lines.write_codes(str(tmp_path))
    finally:
        if old is not None:
            os.environ["SIGNOFF_PROCESS"] = old


# windows of the fine deck by corner

def test_fine_windows_by_corner():
    periods = {process: [w[2] for w in lines.fine_windows(process)] for process in ("tt", "ss", "ff")}
    assert periods["ss"] == periods["ff"] == [11] + [8] * 13
    # at tt six periods, but eight in the window at the neighbouring coarse code and the one after it
    assert periods["tt"] == [11, 6, 6, 6, 6, 6, 6, 6, 6, 8, 8, 6, 6, 6]
    assert [w[:2] for w in lines.fine_windows("tt")][9:11] == [(8, lines.NEXT), (6, lines.LOCK)]
    assert sorted(w[0] for w in lines.fine_windows("tt") if w[1] == lines.LOCK) == list(range(3, 16))
    assert lines.fine_stop("tt") == pytest.approx(0.6e-9 + (10 + 11 * 6 + 2 * 8) * PERIOD)
    assert lines.fine_stop("ss") == pytest.approx(0.6e-9 + (10 + 13 * 8) * PERIOD)


def test_fine_tt_windows_known_answers(tmp_path):
    f = figures(fine_run(tmp_path, plan=lines.fine_windows("tt"), extra={9: 3e-12}), process="tt")
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["coarse_step_fine_steps"] == pytest.approx(10, abs=0.01)
    assert f["dnl_steps"] == pytest.approx(0.3, abs=0.005)


def test_fine_windows_of_another_corner_fail(tmp_path):
    # a run with tt's six-period windows read with ss's eight-period plan
    with pytest.raises(lines.BenchError):
        figures(fine_run(tmp_path, plan=lines.fine_windows("tt")), process="ss")


# CPU time of the deck's ngspice

def fake_process(proc, pid, name, parent, utime, stime):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "comm").write_text(name + "\n")
    (folder / "stat").write_text(f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 100 0 0 0 {utime} {stime} 0 0 20 0 1 0\n")


def test_cpu_minutes_of_the_ngspice_parent(tmp_path):
    tick = os.sysconf("SC_CLK_TCK")
    fake_process(tmp_path, 300, "python3", 200, 5, 1)
    fake_process(tmp_path, 200, "sh", 100, 0, 0)
    # 90 s of user and 30 s of system time: two minutes
    fake_process(tmp_path, 100, "ngspice", 1, 90 * tick, 30 * tick)
    assert lines.cpu_minutes(300, str(tmp_path)) == pytest.approx(2.0)
    assert lines.cpu_minutes(100, str(tmp_path)) == pytest.approx(2.0)


def test_cpu_minutes_without_ngspice_or_garbled_fails(tmp_path):
    fake_process(tmp_path, 300, "python3", 200, 5, 1)
    fake_process(tmp_path, 200, "sh", 100, 0, 0)
    fake_process(tmp_path, 100, "make", 1, 0, 0)
    with pytest.raises(lines.BenchError, match="no ngspice"):
        lines.cpu_minutes(300, str(tmp_path))
    with pytest.raises(lines.BenchError, match="unreadable"):
        lines.cpu_minutes(400, str(tmp_path))
    (tmp_path / "100" / "comm").write_text("ngspice\n")
    (tmp_path / "100" / "stat").write_text("100 (ngspice) S 1 100\n")
    with pytest.raises(lines.BenchError, match="unreadable"):
        lines.cpu_minutes(300, str(tmp_path))


def test_cpu_command_outside_ngspice_fails():
    run = subprocess.run([sys.executable, SCRIPT, "cpu"], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# the coarse step at the lock code and the ratios to it

def test_fine_coarse_step_at_the_lock_code(tmp_path):
    f = figures(fine_run(tmp_path, lock=(6, 7), coarse_step=150e-12), lock=(6, 7))
    assert f["coarse_step_ps"] == pytest.approx(150, abs=0.01)
    assert f["coarse_step_fine_steps"] == pytest.approx(15, abs=0.01)
    assert f["dt1_coarse_ratio"] == pytest.approx(20 / 150, abs=1e-4)
    assert f["dt2_coarse_ratio"] == pytest.approx(50 / 150, abs=1e-4)
    assert f["dt1_ratio"] == pytest.approx(0.2, abs=0.001)
    assert f["lock_coarse_code"] == 6


@pytest.mark.parametrize("entry", [1.6e-9, 2.9e-9])
def test_fine_coarse_line_longer_than_a_period(tmp_path, entry):
    # at tt's lock code the coarse line takes more than a period; the fine steps keep 10 ps
    f = figures(fine_run(tmp_path, lock=(6, 7), entry=entry, base=entry + 1.2e-9), lock=(6, 7))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["coarse_step_fine_steps"] == pytest.approx(10, abs=0.01)
    assert f["code3_ps"] == pytest.approx((entry + 1.2e-9 + 70e-12) * 1e12, abs=0.05)


def test_fine_coarse_step_below_the_top_code(tmp_path):
    # at the top code the step is taken to the code below, whose delay is shorter
    f = figures(fine_run(tmp_path, lock=(25, 24), coarse_step=80e-12), lock=(25, 24))
    assert f["coarse_step_ps"] == pytest.approx(80, abs=0.01)
    assert f["coarse_step_fine_steps"] == pytest.approx(8, abs=0.01)


@pytest.mark.parametrize("run, lock", [((6, 7), (1, 2)), ((6, 7), (6, 5)), ((7, 6), (6, 7))])
def test_fine_run_at_other_coarse_codes_fails(tmp_path, run, lock):
    with pytest.raises(lines.BenchError):
        figures(fine_run(tmp_path, lock=run), lock=lock)


def test_fine_two_coarse_selects_high_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    table = lines.read_table(str(path))
    table["coarse_hot"] = table["coarse_hot"] * 2
    write(path, table.pop("time"), table)
    with pytest.raises(lines.BenchError, match="coarse selects high"):
        figures(tmp_path)


@pytest.mark.parametrize("dt2, up, down", [(51e-12, 11 / (122 / 12) - 1, 9 / (122 / 12) - 1),
                                           (49e-12, 9 / (118 / 12) - 1, 11 / (118 / 12) - 1)])
def test_fine_alternation_of_the_inner_steps(tmp_path, dt2, up, down):
    # a step into one C stage more is dt2 - 2 dt1, one fewer 3 dt1 - dt2, against the mean step
    # (d15 - d3) / 12 of the loop's codes
    f = figures(fine_run(tmp_path, dt2=dt2))
    assert f["step_c_up_steps"] == pytest.approx(up, abs=0.002)
    assert f["step_c_down_steps"] == pytest.approx(down, abs=0.002)
    assert f["dt2_dt1"] == pytest.approx(dt2 / 20e-12, abs=0.001)


def test_fine_no_alternation_at_two_and_a_half(tmp_path):
    f = figures(fine_run(tmp_path))
    assert f["step_c_up_steps"] == pytest.approx(0, abs=0.002)
    assert f["step_c_down_steps"] == pytest.approx(0, abs=0.002)


# coarse bench runs: the runs of bench/coarse.sp

TSW = {25: 29.35e-9, 0: 26.85e-9}


def coarse_delay(coarse, fine, td=100e-12, span=120e-12):
    return 0.5e-9 + coarse * td + (span if fine == lines.LOOP_HIGH else 0)


def selects(t, coarse, fine_switch=None):
    """Coarse select columns, and fine code 3 switched to 15 at fine_switch (always 15 if None)."""
    cols = {f"v(sel{i})": np.full_like(t, VDD if i == coarse else 0) for i in range(lines.COARSE_CODES)}
    low, high = (1, 2), (3, 5)
    if fine_switch is None:
        level = {name: np.full_like(t, 1.0) for name in ("high",)}["high"]
    else:
        level = np.clip((t - fine_switch) / 150e-12 + 0.5, 0, 1)
    for i in range(5):
        cols[f"v(swa{i})"] = VDD * ((i == high[0]) * level + (i == low[0]) * (1 - level))
    for i in range(1, 7):
        cols[f"v(swb{i})"] = VDD * ((i == high[1]) * level + (i == low[1]) * (1 - level))
    return cols


def reference_edges(coarse):
    """Rising rb edges and their periods: the top code's run has the trains above 800 MHz."""
    shift = REF - SOURCE
    if coarse:
        trains = lines.TOP_TRAINS
    else:
        trains = [(800, SOURCE, int((46e-9 - REF) / PERIOD) + 1)]
    edges, periods = [], []
    for mhz, start, count in trains:
        period = 1e-6 / mhz
        edges += [start + shift + n * period for n in range(count)]
        periods += [period] * count
    return np.array(edges), np.array(periods)


def coarse_file(path, coarse, lost=None, settling=None, duty=None, rails=None, replica=300e-12, fbd=True,
                **delays):
    """Run at one coarse code, fine code 3 and 15 from TSW; settling(k) adds to edge k's delay,
    duty gives the output's high time in each train, as a share of its period, and fbd at the
    detector follows fb by replica."""
    duty = duty or {}
    t = np.arange(0, 72e-9 if coarse else 46e-9, STEP)
    ref, periods = reference_edges(coarse)
    taken = np.array([coarse_delay(coarse, lines.LOOP_HIGH if r > TSW[coarse] else lines.LOOP_LOW, **delays)
                      for r in ref])
    if settling is not None:
        taken = taken + np.array([settling(k) for k in range(len(ref))])
    high = np.array([duty.get(round(1e-6 / p), 0.5) for p in periods]) * periods
    rise, fall = ref + taken, ref + taken + high
    keep = np.ones(len(ref), bool)
    if lost is not None:
        keep[lost] = False
    cols = {"v(rb)": pulses(t, ref, ref + periods / 2), "v(fb)": pulses(t, rise[keep], fall[keep])}
    if fbd:
        cols["v(fbd)"] = pulses(t, rise[keep] + replica, fall[keep] + replica)
    cols.update(selects(t, coarse, TSW[coarse]))
    cols.update(rails(t) if rails else {name: np.full_like(t, v) for name, v in RAILS.items()})
    write(path, t, cols)


def coarse_folder(tmp_path, duty=None, top=None, bottom=None, **delays):
    """Codes 100 ps apart, a 120 ps fine span, and trains at the top code at the given duties."""
    coarse_file(tmp_path / "coarse_top.txt", 25, duty=duty, **(top or {}), **delays)
    coarse_file(tmp_path / "coarse_bottom.txt", 0, **(bottom or {}), **delays)
    return tmp_path


def test_coarse_known_answers(tmp_path):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, {800: 0.5, 1000: 0.45, 1250: 0.35, 1600: 0.5})))
    assert f["td_ps"] == pytest.approx(100, abs=0.01)
    assert f["range_ns"] == pytest.approx(2.5, abs=1e-4)
    assert f["span_ns"] == pytest.approx(0.12, abs=1e-4)
    assert f["line_drop_mv"] == pytest.approx(280, abs=0.01)
    assert f["coarse_drop_top_mv"] == pytest.approx(220, abs=0.01)
    assert f["lock_low_mhz"] == pytest.approx(1e3 / 2.62, abs=0.01)
    assert f["lock_high_mhz"] == 1000
    assert f["duty_top_pct"] == pytest.approx(50, abs=0.05)
    assert f["code25_ps"] == pytest.approx(3000, abs=0.05)
    assert f["code0_ps"] == pytest.approx(500, abs=0.05)
    assert f["coarse_rail_top_v"] == pytest.approx(1.58, abs=1e-6)
    assert f["settle_last_ps"] == pytest.approx(0, abs=0.01)


def test_coarse_start_delay(tmp_path):
    # code 0 at fine code 3 is 0.5 ns, the replica 0.3 ns, and the fine step 10 ps
    f = lines.coarse_figures(str(coarse_folder(tmp_path)))
    assert f["replica_ps"] == pytest.approx(300, abs=0.05)
    assert f["start_delay_ns"] == pytest.approx(0.8, abs=1e-4)
    assert f["start_margin_ps"] == pytest.approx(3750 - 800, abs=0.05)
    assert f["start_margin_needed_ps"] == pytest.approx(2 * 10 + 0.2 * 500, abs=0.05)
    assert f["start_margin_spare_ps"] == pytest.approx(2950 - 120, abs=0.05)


def test_coarse_start_delay_follows_the_line_and_the_replica(tmp_path):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, bottom={"replica": 700e-12}, span=240e-12)))
    assert f["replica_ps"] == pytest.approx(700, abs=0.05)
    assert f["start_margin_ps"] == pytest.approx(3750 - 1200, abs=0.05)
    assert f["start_margin_needed_ps"] == pytest.approx(2 * 20 + 0.2 * 500, abs=0.05)


@pytest.mark.parametrize("bottom", [{"fbd": False}, {"replica": 1.3e-9}])
def test_coarse_start_without_the_detector_edge_fails(tmp_path, bottom):
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(coarse_folder(tmp_path, bottom=bottom)))


def test_coarse_range_and_span_follow_the_delays(tmp_path):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, td=130e-12, span=150e-12)))
    assert f["td_ps"] == pytest.approx(130, abs=0.01)
    assert f["span_ns"] == pytest.approx(0.15, abs=1e-4)
    assert f["lock_low_mhz"] == pytest.approx(1e3 / (3.25 + 0.15), abs=0.01)


@pytest.mark.parametrize("run", ["top", "bottom"])
def test_coarse_settled_rails_pass(tmp_path, run):
    # a delay that stops moving before the switch, and again at the end after a jump at the switch
    switch = 23 if run == "top" else 21
    settle = {run: {"settling": lambda k: 50e-12 * np.exp(-k / 1.5) if k < switch
                    else 30e-12 * np.exp(-(k - switch) / 0.8)}}
    f = lines.coarse_figures(str(coarse_folder(tmp_path, **settle)))
    assert f["settle_last_ps"] < 2.0
    assert f["range_ns"] == pytest.approx(2.5, abs=2e-3)


@pytest.mark.parametrize("run", ["top", "bottom"])
def test_coarse_moving_rails_fail(tmp_path, run):
    # a delay still growing by 0.3% of the top code's delay a period at the end of a run
    settle = {run: {"settling": lambda k: 9e-12 * k}}
    with pytest.raises(lines.BenchError, match="had not settled"):
        lines.coarse_figures(str(coarse_folder(tmp_path, **settle)))


def test_coarse_rails_are_reported(tmp_path):
    def sagging(t):
        return {"v(vdd_coarse)": 1.50 - 0.0 * t, "v(vdd_line)": np.full_like(t, 1.53),
                "v(vdd_copy)": np.full_like(t, 1.65)}
    f = lines.coarse_figures(str(coarse_folder(tmp_path, top={"rails": sagging})))
    assert f["coarse_rail_top_v"] == pytest.approx(1.50, abs=1e-6)
    assert f["coarse_rail_bottom_v"] == pytest.approx(1.58, abs=1e-6)
    assert f["line_rail_v"] == pytest.approx(1.53, abs=1e-6)


@pytest.mark.parametrize("duty, high", [({800: 0.55, 1000: 0.45, 1250: 0.62, 1600: 0.5}, 1000),
                                        ({800: 0.62, 1000: 0.45, 1250: 0.55, 1600: 0.5}, 0),
                                        ({800: 0.45, 1000: 0.35, 1250: 0.5, 1600: 0.5}, 800),
                                        ({800: 0.5, 1000: 0.5, 1250: 0.5, 1600: 0.5}, 1600)])
def test_coarse_lock_high_is_the_last_passing_run(tmp_path, duty, high):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, duty)))
    assert f["lock_high_mhz"] == high
    assert f["duty_top_pct"] == pytest.approx(100 * duty[800], abs=0.05)


def test_coarse_train_cut_short_fails(tmp_path):
    folder = coarse_folder(tmp_path)
    path = folder / "coarse_top.txt"
    table = lines.read_table(str(path))
    t = table.pop("time")
    keep = t < 60e-9
    write(path, t[keep], {name: v[keep] for name, v in table.items()})
    with pytest.raises(lines.BenchError, match="1600 MHz train"):
        lines.coarse_figures(str(folder))


def test_coarse_train_with_a_growing_delay_passes(tmp_path):
    # the delay grows by 30 ps a cycle through the 1000 MHz train, as vdd_coarse sags
    folder = coarse_folder(tmp_path)
    start = 29
    coarse_file(folder / "coarse_top.txt", 25,
                settling=lambda k: 30e-12 * (min(k, start + 10) - start) if k >= start else 0.0)
    f = lines.coarse_figures(str(folder))
    assert f["lock_high_mhz"] == 1600


def test_coarse_train_at_half_the_rate_fails(tmp_path):
    # every other output pulse of the 1250 MHz train is lost
    folder = coarse_folder(tmp_path)
    coarse_file(folder / "coarse_top.txt", 25, lost=[40, 42, 44, 46, 48])
    f = lines.coarse_figures(str(folder))
    assert f["lock_high_mhz"] == 1000


def test_coarse_lost_output_pulse_fails_its_train(tmp_path):
    # the last pulse of the 1250 MHz train is lost: 1250 MHz fails and lock_high stays at 1000
    folder = coarse_folder(tmp_path)
    lost = 29 + 10 + 9
    coarse_file(folder / "coarse_top.txt", 25, lost=lost)
    f = lines.coarse_figures(str(folder))
    assert f["lock_high_mhz"] == 1000


def test_coarse_runs_swapped_fail(tmp_path):
    folder = coarse_folder(tmp_path)
    os.replace(folder / "coarse_top.txt", folder / "spare.txt")
    os.replace(folder / "coarse_bottom.txt", folder / "coarse_top.txt")
    os.replace(folder / "spare.txt", folder / "coarse_bottom.txt")
    with pytest.raises(lines.BenchError, match="not coarse code"):
        lines.coarse_figures(str(folder))


@pytest.mark.parametrize("lost", [10, 16, 19])
def test_coarse_lost_edge_fails(tmp_path, lost):
    folder = coarse_folder(tmp_path)
    coarse_file(folder / "coarse_top.txt", 25, lost=lost)
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(folder))


def test_coarse_missing_run_fails(tmp_path):
    folder = coarse_folder(tmp_path)
    os.remove(folder / "coarse_bottom.txt")
    with pytest.raises(lines.BenchError, match="missing"):
        lines.coarse_figures(str(folder))


def test_coarse_command_prints_figures(tmp_path):
    coarse_folder(tmp_path)
    run = subprocess.run([sys.executable, SCRIPT, "coarse", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert float(figures["lock_low_mhz"]) == pytest.approx(1e3 / 2.62, abs=0.01)


# mismatch samples

def sample_folders(tmp_path, extras):
    lock = lines.lock_coarse("tt")
    for n, extra in extras.items():
        folder = tmp_path / f"tt_sample_{n}"
        folder.mkdir()
        fine_run(folder, plan=lines.fine_windows("tt"), lock=lock, extra=extra)
        (folder / "run.sp").write_text("* run at tt, 1.8 V, 25 C\n")
    (tmp_path / "tt").mkdir()
    return tmp_path


def test_mc_sums_up_the_samples(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    # sample 2 moves code 12 by 4 ps (DNL 0.4), sample 10 makes code 6 slower than code 7
    folder = sample_folders(tmp_path, {1: {}, 2: {12: 4e-12}, 10: {6: 10e-12, 7: -10e-12}})
    f = lines.mc_figures(str(folder))
    assert f["samples"] == 3
    assert f["monotonic_samples"] == 2
    assert f["dnl_min_steps"] == pytest.approx(0, abs=0.01)
    assert f["dnl_max_steps"] == pytest.approx(2.0, abs=0.01)
    assert f["dnl_worst_sample"] == 10
    spreads = [lines.fine_figures(str(folder / f"tt_sample_{n}"))["step_spread_steps"] for n in (1, 2, 10)]
    assert spreads[0] == pytest.approx(0, abs=0.002)
    # +0.4 and -0.4 of a step in the loop's 12: a spread of 0.4 sqrt(2 / 12)
    assert spreads[1] == pytest.approx(0.4 * np.sqrt(2 / 12), abs=0.005)
    assert f["step_spread_steps"] == pytest.approx(np.sqrt(np.mean(np.square(spreads))), abs=1e-9)


def test_mc_worst_sample_in_either_order(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    folder = sample_folders(tmp_path, {3: {5: -3e-12}, 4: {12: 2e-12}})
    f = lines.mc_figures(str(folder))
    assert f["dnl_worst_sample"] == 3
    assert f["dnl_max_steps"] == pytest.approx(0.3, abs=0.005)
    assert f["dnl_min_steps"] == pytest.approx(0.2, abs=0.005)


def test_mc_without_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(lines.BenchError, match="no mismatch samples"):
        lines.mc_figures(str(tmp_path))
    with pytest.raises(lines.BenchError, match="no mismatch samples"):
        lines.mc_figures(str(tmp_path / "missing"))


def test_mc_garbled_sample_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    folder = sample_folders(tmp_path, {1: {}, 2: {}})
    path = folder / "tt_sample_2" / "fine.txt"
    text = path.read_text().split("\n")
    text[50] = "garbled"
    path.write_text("\n".join(text))
    with pytest.raises(lines.BenchError):
        lines.mc_figures(str(folder))
