import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = loop.PERIOD
VDD = 1.8
REF_DELAY = 0.2e-9
LOCK_TIME = 5.3e-9
ON_TIME = LOCK_TIME + 16 * PERIOD
END_TIME = ON_TIME + 28 * PERIOD
# the pad changes phase while both versions are low, within the skipped periods after mon_en rises
SWITCH_TIME = REF_DELAY + 21 * PERIOD + 0.9e-9
STEP = PERIOD / 200


def clock(time, delay):
    """A 50% clock with 50 ps edges whose rising mid-level crossings sit at delay + k * PERIOD."""
    phase = np.mod(time - delay, PERIOD) / PERIOD
    edge = 0.04
    value = np.clip(np.minimum((phase + edge / 2) / edge, (0.5 + edge / 2 - phase) / edge), 0, 1)
    value = np.where(phase > 1 - edge / 2, (phase - 1 + edge / 2) / edge, value)
    return VDD * value


def step_up(time, at):
    return VDD * np.clip((time - at) / 100e-12 + 0.5, 0, 1)


def rails(time, on_time, settle_tau=1.5e-9, drop=0.15, line=1.52, line_step=0.0):
    """vdd_copy falling by drop when mon_en rises and settling with settle_tau, vdd_line beside it,
    each with a ripple of 20 mV pp at the reference rate."""
    ripple = 0.01 * np.sin(2 * np.pi * time / PERIOD)
    after = time >= on_time
    fall = np.where(after, drop * (1 - np.exp(-np.clip(time - on_time, 0, None) / settle_tau)), 0.0)
    return line + 0.15 - fall + ripple, line + np.where(after, line_step, 0.0) + ripple


def run(error_low=-10e-12, error_high=5e-12, skew=3e-12, current_off=-1e-3, current_on=-2e-3,
        lock_time=LOCK_TIME, on_time=ON_TIME, end_time=END_TIME, locked=None, mon_en=None, settle_tau=1.5e-9,
        line_step=0.0):
    """Saved vectors of a locked run: the pad moves from error_low to error_high after mon_en rises."""
    time = np.arange(0, end_time + STEP / 2, STEP)
    ref = clock(time, REF_DELAY)
    pad = np.where(time < SWITCH_TIME, clock(time, REF_DELAY + error_low), clock(time, REF_DELAY + error_high))
    wr = np.where(time < SWITCH_TIME, clock(time, REF_DELAY + error_low + skew),
                  clock(time, REF_DELAY + error_high + skew))
    current = np.where(time < on_time + PERIOD, current_off, current_on)
    locked = step_up(time, lock_time) if locked is None else locked(time)
    mon_en = step_up(time, on_time) if mon_en is None else mon_en(time)
    copy, line = rails(time, on_time, settle_tau, line_step=line_step)
    return time, [ref, pad, wr, current, locked, mon_en, copy, line]


def test_known_run():
    figures = loop.measure(*run(), VDD)
    assert figures["phase_error_mon_low_ps"] == pytest.approx(-10, abs=0.3)
    assert figures["phase_error_mon_high_ps"] == pytest.approx(5, abs=0.3)
    assert figures["phase_error_mon_shift_ps"] == pytest.approx(15, abs=0.5)
    assert figures["phase_error_ps"] == pytest.approx(-10, abs=0.3)
    assert figures["wr_skew_ps"] == pytest.approx(3, abs=0.3)
    assert figures["phase_spread_ps"] == pytest.approx(0, abs=0.3)
    assert figures["power_copy_off_mw"] == pytest.approx(1.8, rel=0.01)
    assert figures["power_copy_on_mw"] == pytest.approx(3.6, rel=0.01)
    assert figures["power_mw"] == pytest.approx(1.8 + 1.8 / 4, rel=0.01)
    # a period's mean of 150 mV at a 1.5 ns time constant falls within 1 mV from the sixth period
    assert figures["copy_settle_periods"] == 6
    assert figures["copy_rail_step_mv"] == pytest.approx(-150, abs=0.5)
    assert figures["copy_rail_offset_mv"] == pytest.approx(0, abs=0.5)
    assert figures["line_rail_step_mv"] == pytest.approx(0, abs=0.1)


def test_copy_settle_known_answers():
    time = np.arange(0, 30 * PERIOD, STEP)
    for tau, periods in ((1.5e-9, 6), (2.5e-9, 10)):
        copy, _ = rails(time, 2 * PERIOD, tau)
        settle, final = loop.copy_settle(time, copy, 2 * PERIOD)
        assert settle == periods
        assert final == pytest.approx(1.52, abs=1e-3)
    # a rail that rises back is judged the same way
    copy, _ = rails(time, 2 * PERIOD, 2.5e-9, drop=-0.15)
    assert loop.copy_settle(time, copy, 2 * PERIOD)[0] == 10
    with pytest.raises(MeasureError):
        loop.copy_settle(time, copy, time[-1] - PERIOD)


def test_copy_settling_after_the_window_starts_fails():
    # 2.5 ns settles in 10 periods, inside the skip of 16; 5 ns needs 20, past it
    assert loop.measure(*run(settle_tau=2.5e-9), VDD)["copy_settle_periods"] == 10
    with pytest.raises(MeasureError, match="vdd_copy settled"):
        loop.measure(*run(settle_tau=5e-9), VDD)


def test_line_rail_step_sign():
    assert loop.measure(*run(line_step=-0.002), VDD)["line_rail_step_mv"] == pytest.approx(-2.0, abs=0.1)
    assert loop.measure(*run(line_step=0.003), VDD)["line_rail_step_mv"] == pytest.approx(3.0, abs=0.1)


def test_worst_phase_error_in_both_orders_and_signs():
    assert loop.measure(*run(-10e-12, 5e-12), VDD)["phase_error_ps"] == pytest.approx(-10, abs=0.3)
    assert loop.measure(*run(5e-12, -10e-12), VDD)["phase_error_ps"] == pytest.approx(-10, abs=0.3)
    assert loop.measure(*run(20e-12, -6e-12), VDD)["phase_error_ps"] == pytest.approx(20, abs=0.3)
    assert loop.measure(*run(-6e-12, 20e-12), VDD)["phase_error_ps"] == pytest.approx(20, abs=0.3)
    assert loop.larger(-3.0, 2.0) == -3.0 and loop.larger(2.0, -3.0) == -3.0
    assert loop.larger(1.0, 4.0) == 4.0 and loop.larger(4.0, 1.0) == 4.0


def test_shift_sign_follows_the_copy():
    figures = loop.measure(*run(12e-12, 2e-12), VDD)
    assert figures["phase_error_mon_shift_ps"] == pytest.approx(-10, abs=0.5)


def test_power_halves_are_not_swapped():
    figures = loop.measure(*run(current_off=-3e-3, current_on=-1e-3), VDD)
    assert figures["power_copy_off_mw"] == pytest.approx(5.4, rel=0.01)
    assert figures["power_copy_on_mw"] == pytest.approx(1.8, rel=0.01)
    assert figures["power_mw"] == pytest.approx(5.4 - 3.6 / 4, rel=0.01)


def test_cycle_power():
    assert loop.cycle_power(4.0, 6.0) == pytest.approx(4.5)
    assert loop.cycle_power(4.0, 6.0, share=0.5) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        loop.cycle_power(4.0, 6.0, share=1.5)


def test_halves_windows():
    time, vectors = run()
    lock_time, on_time, low, high = loop.halves(time, vectors[4], vectors[5], VDD)
    assert lock_time == pytest.approx(LOCK_TIME, abs=1e-12)
    assert on_time == pytest.approx(ON_TIME, abs=1e-12)
    assert low == pytest.approx((ON_TIME - 8 * PERIOD, ON_TIME), abs=1e-12)
    assert high == pytest.approx((ON_TIME + 16 * PERIOD, ON_TIME + 24 * PERIOD), abs=1e-12)


def test_halves_faults():
    def never(time):
        return np.zeros_like(time)

    with pytest.raises(MeasureError, match="never rose after lock"):
        loop.measure(*run(mon_en=never), VDD)
    with pytest.raises(MeasureError, match="locked never rose"):
        loop.measure(*run(locked=never), VDD)
    with pytest.raises(MeasureError, match="already high"):
        loop.measure(*run(mon_en=lambda time: step_up(time, 1e-9)), VDD)
    with pytest.raises(MeasureError, match="fell again"):
        loop.measure(*run(mon_en=lambda time: step_up(time, ON_TIME) - step_up(time, ON_TIME + 10 * PERIOD)), VDD)
    with pytest.raises(MeasureError, match="ended before"):
        loop.measure(*run(end_time=ON_TIME + 22 * PERIOD), VDD)
    with pytest.raises(MeasureError, match="less than one logic cycle"):
        loop.measure(*run(on_time=LOCK_TIME + 4 * PERIOD), VDD)


def test_lock_held():
    time, vectors = run()
    assert loop.lock_held(time, vectors[4], VDD) == 1
    dropped = step_up(time, LOCK_TIME) - step_up(time, ON_TIME)
    assert loop.lock_held(time, dropped, VDD) == 0
    assert loop.lock_held(time, np.zeros_like(time), VDD) == 0


def test_garbled_waves_fail(tmp_path):
    time, vectors = run()
    short = tmp_path / "waves.txt"
    np.savetxt(short, np.column_stack([column for vector in vectors[:5] for column in (time, vector)]))
    with pytest.raises(MeasureError):
        loop.waves.load_wrdata(short, 8)
    time, vectors = run()
    vectors[1] = np.full_like(time, 0.1)
    with pytest.raises(MeasureError):
        loop.measure(time, vectors, VDD)


MINUTES = {"core": 1.0, "fine": 2.0, "bbpd": 1.0}


def test_model_agreement_hook(tmp_path, monkeypatch, capsys):
    time, vectors = run()
    empty = types.ModuleType("model")
    monkeypatch.setitem(sys.modules, "model", empty)
    # a model bench without the agreement is an error, never a skipped row
    with pytest.raises(ImportError):
        loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES)

    calls = []

    def agreement(folder, preset, records, preset_code, time, ref, pad, vdd, period, minutes):
        calls.append((preset, preset_code, ref is vectors[0], pad is vectors[1], period, minutes is MINUTES))
        return {"model_error_pct": 12.5, "step_ps": -40.0, "first_cycle": 4, "last_cycle": 21, "worst_cycle": 7,
                "model_codes": (4, 10), "table_cpu_minutes": 2.0,
                "apart": [(9, (4, 9), (4, 11), 2), (10, (4, 8), (4, 9), 1)]}

    empty.agreement = agreement
    assert loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES) == 12.5
    assert calls == [(2, (4, 7), True, True, PERIOD, True)]
    printed = capsys.readouterr().out
    assert "codes apart in 2 cycles, at most 2 fine steps (model longer when positive) in cycle 9" in printed
    assert "cycle 10: transistors 4 8, model 4 9, +1" in printed

    def broken(*arguments):
        raise MeasureError("table deck failed")

    empty.agreement = broken
    with pytest.raises(MeasureError):
        loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES)
