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


def line_waves(t, switches, delay_of, entry=0.3e-9, buffer=50e-12, td_a=100e-12, lost=None, extra=None):
    """rb, cin, fout, fb and xf.a1 of a line whose code changes at the switches.

    delay_of(k) is the rb-to-fb delay in window k, taken by an edge that enters the fine cell
    (entry after rb) in that window. lost drops the output pulse of one rb edge (its index);
    extra adds a 100 ps output pulse at that time."""
    bounds = np.concatenate([[-1.0], switches, [1.0]])
    ref = REF + PERIOD * np.arange(int((t[-1] - REF) / PERIOD) + 1)
    window = np.searchsorted(bounds, ref + entry) - 1
    taken = np.array([delay_of(k) for k in window])
    rise, fall = ref + taken, ref + PERIOD / 2 + taken
    keep = np.ones(len(ref), bool)
    if lost is not None:
        keep[lost] = False
    rise, fall = list(rise[keep]), list(fall[keep])
    if extra is not None:
        rise.append(extra)
        fall.append(extra + 100e-12)
    rise, fall = np.array(rise), np.array(fall)
    return {
        "v(rb)": pulses(t, ref, ref + PERIOD / 2),
        "v(cin)": pulses(t, ref + PERIOD / 2 + entry, ref + entry, start_high=True),
        "v(fout)": pulses(t, fall - buffer, rise - buffer, start_high=True),
        "v(fb)": pulses(t, rise, fall),
        "v(xf.a1)": pulses(t, fall - buffer - 5 * td_a, rise - buffer - 5 * td_a, start_high=True),
    }


# fine bench run: the schedule of bench/fine.sp

def fine_switches():
    """Mid-rail switch times: four periods of code 0, then three periods a window."""
    return np.array([SOURCE + FINE_SWITCH + (4 + 3 * k) * PERIOD for k in range(len(lines.FINE_WINDOWS) - 1)])


def fine_delay(code, coarse, base=1.5e-9, dt1=20e-12, dt2=50e-12, coarse_step=100e-12, extra=None):
    b, c = lines.FINE_PATHS[code]
    return base + b * dt1 + c * dt2 + (coarse - 1) * coarse_step + (extra or {}).get(code, 0)


def fine_run(folder, plan=None, lost=None, spurious=None, **delays):
    plan = plan or lines.FINE_WINDOWS
    switches = fine_switches()
    t = np.arange(0, switches[-1] + 5.8e-9, STEP)
    cols = line_waves(t, switches, lambda k: fine_delay(plan[k][0], plan[k][1], **delays),
                      lost=lost, extra=spurious)
    for i in range(5):
        cols[f"v(swa{i})"] = steps(t, switches, [lines.FINE_PATHS[w[0]][1] == i for w in plan])
    for i in range(1, 7):
        cols[f"v(swb{i})"] = steps(t, switches, [sum(lines.FINE_PATHS[w[0]]) == i for w in plan])
    for i in (1, 2):
        cols[f"v(sel{i})"] = steps(t, switches, [w[1] == i for w in plan])
    write(os.path.join(folder, "fine.txt"), t, cols)
    return folder


def measured_edge(plan, window):
    """Index among all rb edges of the edge measured in a window."""
    before = sum(w[2] for w in plan[:window])
    return before + plan[window][3]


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
    f = lines.fine_figures(str(fine_run(tmp_path)))
    assert f["step_ps"] == pytest.approx(10, abs=0.01)
    assert f["coarse_in_fine_steps"] == pytest.approx(10, abs=0.01)
    assert f["cover_steps"] == pytest.approx(2, abs=0.01)
    assert f["monotonic"] == 1
    assert f["dnl_steps"] == pytest.approx(0, abs=0.01)
    assert f["td_ps"] == pytest.approx(100, abs=0.05)
    assert f["dt1_ratio"] == pytest.approx(0.2, abs=0.001)
    assert f["dt2_ratio"] == pytest.approx(0.5, abs=0.001)
    assert f["code0_ps"] == pytest.approx(1540, abs=0.05)
    assert f["code18_ps"] - f["code0_ps"] == pytest.approx(180, abs=0.05)


def test_fine_ratios_follow_the_chains(tmp_path):
    f = lines.fine_figures(str(fine_run(tmp_path, dt1=22e-12, dt2=51e-12)))
    assert f["dt1_ratio"] == pytest.approx(0.22, abs=0.001)
    assert f["dt2_ratio"] == pytest.approx(0.51, abs=0.001)
    # steps alternate 51-44 = 7 and 66-51 = 15 ps around a mean of 182/18 ps
    assert f["dnl_steps"] == pytest.approx(15 / (182 / 18) - 1, abs=0.002)


@pytest.mark.parametrize("extra, worst", [({5: 2e-12, 12: -4e-12}, 0.4),
                                          ({5: -4e-12, 12: 2e-12}, 0.4),
                                          ({3: 1e-12}, 0.1)])
def test_fine_dnl_finds_the_worst_step(tmp_path, extra, worst):
    f = lines.fine_figures(str(fine_run(tmp_path, extra=extra)))
    assert f["dnl_steps"] == pytest.approx(worst, abs=0.005)
    assert f["monotonic"] == 1


@pytest.mark.parametrize("code", [1, 10, 17])
def test_fine_non_monotonic(tmp_path, code):
    f = lines.fine_figures(str(fine_run(tmp_path, extra={code: -12e-12})))
    assert f["monotonic"] == 0


def test_fine_swapped_codes_are_caught(tmp_path):
    # codes 6 and 7 trade delays, 1.60 and 1.61 ns: steps of 20, -10 and 20 ps
    f = lines.fine_figures(str(fine_run(tmp_path, extra={6: 10e-12, 7: -10e-12})))
    assert f["monotonic"] == 0
    assert f["dnl_steps"] == pytest.approx(2.0, abs=0.005)


def test_fine_short_coarse_step_lowers_cover(tmp_path):
    f = lines.fine_figures(str(fine_run(tmp_path, coarse_step=115e-12)))
    assert f["cover_steps"] == pytest.approx(0.5, abs=0.01)
    assert f["coarse_in_fine_steps"] == pytest.approx(11.5, abs=0.01)


def test_fine_coarse_step_of_wrong_sign_fails(tmp_path):
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(fine_run(tmp_path, coarse_step=-100e-12)))


def expected_margin(**delays):
    """Smallest time from a measured edge leaving the fine cell (50 ps before fb) to the next switch."""
    plan, switches = lines.FINE_WINDOWS, fine_switches()
    margins = []
    for k in range(len(plan) - 1):
        if plan[k][3] is not None and plan[k + 1][0] != plan[k][0]:
            edge = REF + measured_edge(plan, k) * PERIOD
            margins.append(switches[k] - (edge + fine_delay(*plan[k][:2], **delays) - 50e-12))
    return min(margins) * 1e12


def test_fine_switch_margin(tmp_path):
    f = lines.fine_figures(str(fine_run(tmp_path)))
    assert f["switch_margin_ps"] == pytest.approx(expected_margin(), abs=0.05)
    # code 18 and code 8 at coarse code 2 leave last, 1.015 + 1.72 ns after their switch
    assert f["switch_margin_ps"] == pytest.approx(3750 - 1015 - 1720 + 50, abs=0.05)


@pytest.mark.parametrize("extra", [{17: 300e-12, 5: 200e-12}, {17: 200e-12, 5: 300e-12}])
def test_fine_switch_margin_is_the_smallest(tmp_path, extra):
    f = lines.fine_figures(str(fine_run(tmp_path, extra=extra)))
    assert f["switch_margin_ps"] == pytest.approx(expected_margin(extra=extra), abs=0.05)


def test_fine_edge_caught_by_the_next_switch_fails(tmp_path):
    with pytest.raises(lines.BenchError, match="next switch"):
        lines.fine_figures(str(fine_run(tmp_path, base=2.9e-9)))


@pytest.mark.parametrize("window", [0, 7, 19])
def test_fine_lost_edge_fails(tmp_path, window):
    lost = measured_edge(lines.FINE_WINDOWS, window)
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(fine_run(tmp_path, lost=lost)))


def test_fine_extra_edge_fails(tmp_path):
    window = 7
    edge = REF + measured_edge(lines.FINE_WINDOWS, window) * PERIOD
    spurious = edge + fine_delay(lines.FINE_WINDOWS[window][0], 1) - 0.4e-9
    with pytest.raises(lines.BenchError, match="edges within half a period"):
        lines.fine_figures(str(fine_run(tmp_path, spurious=spurious)))


def test_fine_windows_out_of_order_fail(tmp_path):
    plan = list(lines.FINE_WINDOWS)
    plan[5], plan[6] = plan[6], plan[5]
    with pytest.raises(lines.BenchError, match="expected"):
        lines.fine_figures(str(fine_run(tmp_path, plan=plan)))


def test_fine_two_selects_high_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    table = lines.read_table(str(path))
    table["v(swa3)"][:2000] = VDD
    write(path, table.pop("time"), table)
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    text = path.read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(tmp_path))


def test_file_without_names_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(tmp_path))


def test_cut_short_run_fails(tmp_path):
    path = fine_run(tmp_path) / "fine.txt"
    text = path.read_text().split("\n")
    path.write_text("\n".join(text[:len(text) // 2]))
    with pytest.raises(lines.BenchError):
        lines.fine_figures(str(tmp_path))


def test_command_fails_on_missing_input(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "fine", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_prints_figures(tmp_path):
    fine_run(tmp_path)
    run = subprocess.run([sys.executable, SCRIPT, "fine", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert float(figures["step_ps"]) == pytest.approx(10, abs=0.01)


# coarse bench run: the schedule of bench/coarse.sp

def coarse_switches():
    """Coarse switches after the third period and then as many periods apart as each window has
    reference edges, while rb is low; the last switch, of the fine code, comes while rb is high."""
    switches = [SOURCE + COARSE_SWITCH + 2 * PERIOD]
    for _, _, count, _ in lines.COARSE_WINDOWS[1:-1]:
        switches.append(switches[-1] + count * PERIOD)
    switches[-1] -= COARSE_SWITCH - FINE_SWITCH
    return np.array(switches)


def coarse_delay(coarse, fine, td=100e-12, span=120e-12, extra=None):
    return 0.5e-9 + coarse * td + (span if fine == lines.LOOP_HIGH else 0) + (extra or {}).get(coarse, 0)


def coarse_run(folder, plan=None, lost=None, **delays):
    plan = plan or lines.COARSE_WINDOWS
    switches = coarse_switches()
    t = np.arange(0, switches[-1] + 3 * PERIOD, STEP)
    cols = line_waves(t, switches, lambda k: coarse_delay(plan[k][0], plan[k][1], **delays), lost=lost)
    fine_paths = {lines.LOOP_LOW: (1, 2), lines.LOOP_HIGH: (3, 5)}
    for i in range(lines.COARSE_CODES):
        cols[f"v(sel{i})"] = steps(t, switches, [w[0] == i for w in plan])
    for i in range(5):
        cols[f"v(swa{i})"] = steps(t, switches, [fine_paths[w[1]][0] == i for w in plan])
    for i in range(1, 7):
        cols[f"v(swb{i})"] = steps(t, switches, [fine_paths[w[1]][1] == i for w in plan])
    write(os.path.join(folder, "coarse.txt"), t, cols)
    return folder


def top_run(path, mhz, high, sel=25, delay=3.2e-9):
    period = 1e-6 / mhz
    t = np.arange(0, 10e-9 + 4 * period, 5e-12)
    edges = int((t[-1] - 0.2e-9) / period)
    cols = {"v(rb)": square(t, 0, period=period, edges=edges),
            "v(fb)": square(t, delay, period=period, high=high, edges=edges)}
    for i in range(lines.COARSE_CODES):
        cols[f"v(sel{i})"] = np.full_like(t, VDD if i == sel else 0)
    for i in range(5):
        cols[f"v(swa{i})"] = np.full_like(t, VDD if i == 3 else 0)
    for i in range(1, 7):
        cols[f"v(swb{i})"] = np.full_like(t, VDD if i == 5 else 0)
    write(path, t, cols)


def coarse_folder(tmp_path, duty=None, **delays):
    """Codes 100 ps apart, a 120 ps fine span, and top-code runs at the given duties."""
    duty = duty or {800: 0.5, 1000: 0.5, 1250: 0.5, 1600: 0.5}
    coarse_run(tmp_path, **delays)
    for mhz, high in duty.items():
        top_run(tmp_path / f"coarse_mhz{mhz}.txt", mhz, high)
    return tmp_path


def test_coarse_known_answers(tmp_path):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, {800: 0.5, 1000: 0.45, 1250: 0.35, 1600: 0.5})))
    assert f["td_ps"] == pytest.approx(100, abs=0.01)
    assert f["range_ns"] == pytest.approx(2.5, abs=1e-4)
    assert f["span_ns"] == pytest.approx(0.12, abs=1e-4)
    assert f["lock_low_mhz"] == pytest.approx(1e3 / 2.62, abs=0.01)
    assert f["lock_high_mhz"] == 1000
    assert f["duty_top_pct"] == pytest.approx(50, abs=0.05)
    assert f["dnl_max_steps"] == pytest.approx(0, abs=1e-3)
    assert f["code25_ps"] == pytest.approx(3000, abs=0.05)


@pytest.mark.parametrize("extra", [{7: 30e-12, 19: -10e-12}, {7: -10e-12, 19: 30e-12}])
def test_coarse_dnl_finds_the_worst_step(tmp_path, extra):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, extra=extra)))
    assert f["dnl_max_steps"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("duty, high", [({800: 0.55, 1000: 0.45, 1250: 0.62, 1600: 0.5}, 1000),
                                        ({800: 0.62, 1000: 0.45, 1250: 0.55, 1600: 0.5}, 0),
                                        ({800: 0.45, 1000: 0.35, 1250: 0.5, 1600: 0.5}, 800),
                                        ({800: 0.5, 1000: 0.5, 1250: 0.5, 1600: 0.5}, 1600)])
def test_coarse_lock_high_is_the_last_passing_run(tmp_path, duty, high):
    f = lines.coarse_figures(str(coarse_folder(tmp_path, duty)))
    assert f["lock_high_mhz"] == high
    assert f["duty_top_pct"] == pytest.approx(100 * duty[800], abs=0.05)


def test_coarse_without_800_mhz_fails(tmp_path):
    folder = coarse_folder(tmp_path)
    os.remove(folder / "coarse_mhz800.txt")
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(folder))


def test_coarse_top_run_at_another_code_fails(tmp_path):
    folder = coarse_folder(tmp_path)
    top_run(folder / "coarse_mhz1000.txt", 1000, 0.5, sel=24)
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(folder))


@pytest.mark.parametrize("window", [0, 12, 25])
def test_coarse_lost_edge_fails(tmp_path, window):
    folder = coarse_folder(tmp_path)
    coarse_run(folder, lost=measured_edge(lines.COARSE_WINDOWS, window))
    with pytest.raises(lines.BenchError):
        lines.coarse_figures(str(folder))


def test_coarse_windows_out_of_order_fail(tmp_path):
    folder = coarse_folder(tmp_path)
    plan = list(lines.COARSE_WINDOWS)
    plan[3], plan[4] = plan[4], plan[3]
    coarse_run(folder, plan=plan)
    with pytest.raises(lines.BenchError, match="expected"):
        lines.coarse_figures(str(folder))


def test_coarse_switch_while_rb_high_fails(tmp_path):
    folder = coarse_folder(tmp_path)
    path = folder / "coarse.txt"
    table = lines.read_table(str(path))
    t = table.pop("time")
    # move the whole run by half a period against its selects
    for name in ("v(rb)", "v(cin)", "v(fout)", "v(fb)"):
        table[name] = np.interp(t - PERIOD / 2, t, table[name])
    write(path, t, table)
    with pytest.raises(lines.BenchError, match="rb is high"):
        lines.coarse_figures(str(folder))


def test_coarse_missing_sweep_fails(tmp_path):
    folder = coarse_folder(tmp_path)
    os.remove(folder / "coarse.txt")
    with pytest.raises(lines.BenchError, match="missing"):
        lines.coarse_figures(str(folder))
