"""Tests of the supply ripple study's arithmetic on synthetic edges with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import supply  # noqa: E402
from waves import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
VDD = 1.8
PS = 1e-12
STEP = 2 * PS
LEAD = 40e-9
STOP = LEAD + 200e-9
FIRST = 1.25e-9


def waveform(rises, falls, stop=STOP, edge=60 * PS):
    """A logic signal whose mid-rail crossings are the given times, on a 2 ps grid."""
    points = [(0.0, 0.0)]
    for t, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(t - edge / 2, low), (t + edge / 2, high)]
    points.append((stop, points[-1][1]))
    knots = np.array(points)
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, np.interp(time, knots[:, 0], knots[:, 1])


def pair(rise_error, fall_error=None, delay=3 * PERIOD, stop=STOP):
    """ref_in and a pad whose rising edges follow ref_in by `delay` plus rise_error(t)."""
    ref_rises = FIRST + PERIOD * np.arange(int((stop - FIRST) / PERIOD))
    ref_falls = ref_rises + PERIOD / 2
    pad_rises = ref_rises + delay
    pad_rises = pad_rises + rise_error(pad_rises)
    pad_falls = ref_falls + delay
    if fall_error is not None:
        pad_falls = pad_falls + fall_error(pad_falls)
    keep = pad_rises < stop - 0.2 * PERIOD
    time, ref = waveform(ref_rises, ref_falls, stop)
    _, pad = waveform(pad_rises[keep], pad_falls[pad_falls < stop - 0.2 * PERIOD], stop)
    return time, ref, pad


def sine(amplitude, phase=0.0):
    """The pad's answer to a ripple that starts after the lead-in."""
    return lambda t: np.where(t >= LEAD, amplitude * np.sin(2 * np.pi * supply.RIPPLE_HZ * (t - LEAD) + phase), 0.0)


def figures(time, ref, pad, start=LEAD):
    times, errors = supply.pad_errors(time, ref, pad, VDD / 2, start)
    return supply.error_figures(times, errors, start)


def test_sine_of_known_size():
    found = figures(*pair(sine(10 * PS)))
    assert found["pp_ps"] == pytest.approx(20.0, abs=0.3)
    assert found["pp_period1_ps"] == pytest.approx(20.0, abs=0.6)
    assert found["pp_period2_ps"] == pytest.approx(20.0, abs=0.6)
    assert found["mean_ps"] == pytest.approx(0.0, abs=0.5)


def test_half_the_sine_reads_half():
    assert figures(*pair(sine(5 * PS)))["pp_ps"] == pytest.approx(10.0, abs=0.3)


def test_only_rising_edges_count():
    # falling edges moved three times as much must not change the figure
    found = figures(*pair(sine(5 * PS), fall_error=sine(15 * PS, 1.0)))
    assert found["pp_ps"] == pytest.approx(10.0, abs=0.3)


def test_sign_late_pad_is_positive():
    late = figures(*pair(lambda t: 15 * PS + 0 * t))
    early = figures(*pair(lambda t: -15 * PS + 0 * t))
    assert late["mean_ps"] == pytest.approx(15.0, abs=0.3)
    assert early["mean_ps"] == pytest.approx(-15.0, abs=0.3)
    assert late["pp_ps"] < 0.3 and early["pp_ps"] < 0.3


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_peak_and_trough_in_either_order(phase):
    # a peak before the trough and a trough before the peak give one answer
    error = lambda t: np.where(t < LEAD + 100e-9, 12 * PS, -4 * PS) * (1 if phase == 0 else -1)  # noqa: E731
    assert figures(*pair(error))["pp_ps"] == pytest.approx(16.0, abs=0.3)


def test_no_wrap_when_pad_straddles_the_reference_edge():
    # locked at a whole number of periods, errors either side of zero
    found = figures(*pair(sine(20 * PS), delay=2 * PERIOD))
    assert found["pp_ps"] == pytest.approx(40.0, abs=0.5)
    assert abs(found["mean_ps"]) < 1.0


def test_each_ripple_period_on_its_own():
    # -10 to -2 ps in the first, -9 to +9 ps in the second
    error = lambda t: np.where(t < LEAD + 100e-9, sine(4 * PS)(t) - 6 * PS, sine(9 * PS)(t))  # noqa: E731
    found = figures(*pair(error))
    assert found["pp_period1_ps"] == pytest.approx(8.0, abs=0.5)
    assert found["pp_period2_ps"] == pytest.approx(18.0, abs=0.5)
    assert found["pp_ps"] == pytest.approx(19.0, abs=0.5)


def test_lead_in_is_not_judged():
    # pad edges 200 ps late while the line fills, then settling, all before the ripple starts
    error = lambda t: np.where(t < 10e-9, 200 * PS, 20 * PS * np.exp(-t / 5e-9)) + sine(3 * PS)(t)  # noqa: E731
    assert figures(*pair(error))["pp_ps"] == pytest.approx(6.0, abs=0.3)
    # judged from the start, the lead-in shows
    assert figures(*pair(error), start=0.0)["pp_ps"] > 150


def test_pad_edge_lost_in_the_lead_in_fails():
    time, ref, pad = pair(sine(5 * PS))
    pad = np.where((time > 20e-9) & (time < 22.5e-9), 0.0, pad)
    with pytest.raises(MeasureError):
        figures(time, ref, pad)


def test_lost_pad_edge_fails():
    time, ref, pad = pair(sine(5 * PS))
    hole = (time > LEAD + 50e-9) & (time < LEAD + 52.5e-9)
    pad = np.where(hole, 0.0, pad)
    with pytest.raises(MeasureError):
        figures(time, ref, pad)


def test_pad_that_stops_early_fails():
    time, ref, pad = pair(sine(5 * PS))
    pad = np.where(time > LEAD + 150e-9, 0.0, pad)
    with pytest.raises(MeasureError):
        figures(time, ref, pad)


def test_flat_pad_fails():
    time, ref, _ = pair(sine(5 * PS))
    with pytest.raises(MeasureError):
        figures(time, ref, np.zeros_like(time))


def test_reads_the_runs_file(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" time v(ref_in) v(dqs_pad)\n 0 0 1.8\n 1e-12 0.1 1.7\n 2e-12 0.2 1.6\n")
    time, ref, pad = supply.read_waves(path)
    assert list(time) == [0, 1e-12, 2e-12] and list(ref) == [0, 0.1, 0.2] and list(pad) == [1.8, 1.7, 1.6]


def test_file_without_the_pad_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" time v(ref_in) v(clk_wr)\n 0 0 1.8\n 1e-12 0.1 1.7\n")
    with pytest.raises(MeasureError):
        supply.read_waves(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply.read_waves(tmp_path / "supply.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("time v(ref_in) time v(dqs_pad)\n0 0 0 zero\n")
    with pytest.raises(MeasureError):
        supply.read_waves(path)
    path.write_text("0 0 0\n1e-12 0 1e-12\n")
    with pytest.raises(MeasureError):
        supply.read_waves(path)


def test_measures_must_have_run():
    log = ("vdd_line            =  1.525630e+00 from=  1.000000e-08 to=  2.000000e-08\n"
           "gate_line           =  1.797500e+00\n")
    twice = log + "\n" + log
    assert supply.read_measures(twice, ["vdd_line", "gate_line"]) == {"vdd_line": 1.52563, "gate_line": 1.7975}
    with pytest.raises(MeasureError):
        supply.read_measures(log, ["vdd_line", "vdd_coarse"])
    with pytest.raises(MeasureError):
        supply.read_measures(log + "vdd_line = 1.6 from= 1e-08 to= 2e-08\n", ["vdd_line"])


def test_measure_over_an_empty_window_fails():
    log = "vdd_line            =  0.000000e+00 from=  2.000000e-08 to=  1.000000e-08\n"
    with pytest.raises(MeasureError):
        supply.read_measures(log, ["vdd_line"])


def test_rail_starts_add_the_gate_filters_lack():
    levels = {"vdd_coarse": 1.55, "vdd_line": 1.52, "vdd_copy": 1.66, "gl": 1.797, "gc": 1.7999}
    starts = supply.rail_starts(levels, 1.8)
    assert starts["vdd_coarse"] == pytest.approx(1.553)
    assert starts["vdd_line"] == pytest.approx(1.523)
    assert starts["vdd_copy"] == pytest.approx(1.6601)


def test_pilot_measures_every_rail_and_gate():
    lines = supply.pilot_lines(periods=48, window=16, period=PERIOD)
    measures = [line.split()[2] for line in lines if line.startswith(".meas")]
    assert sorted(measures) == ["gc", "gl", "vdd_coarse", "vdd_copy", "vdd_line"]
    assert all("from=4e-08 to=6e-08" in line for line in lines if line.startswith(".meas"))


def test_figure_names():
    assert supply.figure_line("pp_period1_ps", "linereg", 12.3456) == "pp_period1_linereg_ps = 12.346"
    assert supply.figure_line("edges", "vdd", 155) == "edges_vdd = 155"


# the variant of the core with the lines on vdd

def test_variant_moves_every_line_block_to_vdd():
    text = (ROOT / "spice" / "dll.spice").read_text()
    variant = supply.lines_on_vdd(text)
    body = [line for line in variant.splitlines() if not line.lstrip().startswith("*")]
    assert not any(word in line.split() for line in body for word in ("vdd_coarse", "vdd_line", "vdd_copy"))
    assert not any(line.split()[-1:] == ["linereg"] for line in body)
    assert "+ cout vdd vss coarse" in variant
    assert "fout vdd vss fine" in variant
    assert "xfinebuf fout line vdd vdd vss finebuf" in variant
    assert "mon_early vdd vdd vss mondet" in variant
    # the rest is untouched
    assert len(variant.splitlines()) == len(text.splitlines()) - 1


def test_variant_needs_the_regulator():
    text = (ROOT / "spice" / "dll.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xreg"))
    with pytest.raises(MeasureError):
        supply.lines_on_vdd(without)


def test_variant_needs_blocks_on_the_rails():
    text = (ROOT / "spice" / "dll.spice").read_text().replace("fout vdd_line vss fine", "fout vdd vss fine")
    text = text.replace("xfinebuf fout line vdd_line vdd vss finebuf", "xfinebuf fout line vdd vdd vss finebuf")
    with pytest.raises(MeasureError):
        supply.lines_on_vdd(text)


def test_ripple_run_is_the_lead_in_and_two_ripple_periods():
    parameters = supply.ripple_parameters(1.8)
    assert parameters["tlead"] == pytest.approx(32 * PERIOD)
    assert parameters["tstop"] == pytest.approx(32 * PERIOD + 200e-9)
    assert parameters["ripple"] == pytest.approx(0.020) and parameters["fripple"] == pytest.approx(10e6)
    assert parameters["tstep"] == pytest.approx(5e-12)
