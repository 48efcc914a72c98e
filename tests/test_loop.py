import re
import subprocess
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


def clock(time, delay, duty=0.5):
    """A clock with 50 ps edges whose rising mid-level crossings sit at delay + k * PERIOD, high
    for `duty` of the period at mid-level."""
    phase = np.mod(time - delay, PERIOD) / PERIOD
    edge = 0.04
    value = np.clip(np.minimum((phase + edge / 2) / edge, (duty + edge / 2 - phase) / edge), 0, 1)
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
        line_step=0.0, duty_pad=0.5, duty_wr=0.5):
    """Saved vectors of a locked run: the pad moves from error_low to error_high after mon_en rises."""
    time = np.arange(0, end_time + STEP / 2, STEP)
    ref = clock(time, REF_DELAY)
    pad = np.where(time < SWITCH_TIME, clock(time, REF_DELAY + error_low, duty_pad),
                   clock(time, REF_DELAY + error_high, duty_pad))
    wr = np.where(time < SWITCH_TIME, clock(time, REF_DELAY + error_low + skew, duty_wr),
                  clock(time, REF_DELAY + error_high + skew, duty_wr))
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
    assert figures["wr_skew_ps"] == pytest.approx(3, abs=0.3)
    assert figures["phase_spread_ps"] == pytest.approx(0, abs=0.3)
    assert figures["duty_dqs_pct"] == pytest.approx(50, abs=0.05)
    assert figures["duty_wr_pct"] == pytest.approx(50, abs=0.05)
    assert figures["power_copy_off_mw"] == pytest.approx(1.8, rel=0.01)
    assert figures["power_copy_on_mw"] == pytest.approx(3.6, rel=0.01)
    # the copy runs one window in eight
    assert figures["power_mw"] == pytest.approx(1.8 + 1.8 / 8, rel=0.01)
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


def test_larger_in_both_orders_and_signs():
    assert loop.larger(-3.0, 2.0) == -3.0 and loop.larger(2.0, -3.0) == -3.0
    assert loop.larger(1.0, 4.0) == 4.0 and loop.larger(4.0, 1.0) == 4.0


def test_duty_known_answers_and_worst_pick():
    figures = loop.measure(*run(duty_pad=0.45, duty_wr=0.52), VDD)
    assert figures["duty_dqs_pct"] == pytest.approx(45, abs=0.05)
    assert figures["duty_wr_pct"] == pytest.approx(52, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(45, abs=0.05)
    # the worst pick in the other order, and above 50
    figures = loop.measure(*run(duty_pad=0.52, duty_wr=0.45), VDD)
    assert figures["duty_pct"] == pytest.approx(45, abs=0.05)
    figures = loop.measure(*run(duty_pad=0.49, duty_wr=0.56), VDD)
    assert figures["duty_pct"] == pytest.approx(56, abs=0.05)
    figures = loop.measure(*run(duty_pad=0.56, duty_wr=0.49), VDD)
    assert figures["duty_pct"] == pytest.approx(56, abs=0.05)
    # a quarter is not taken for a half
    assert loop.measure(*run(duty_pad=0.25), VDD)["duty_dqs_pct"] == pytest.approx(25, abs=0.05)
    assert loop.further(47.0, 54.0) == 54.0 and loop.further(54.0, 47.0) == 54.0
    assert loop.further(46.0, 52.0) == 46.0 and loop.further(52.0, 46.0) == 46.0


def test_duty_of_the_pad_at_its_own_supply():
    # dqs_pad swings to vdd_dqs; at half of vdd on a pad that swings to 1.2 V the high time grows
    time, vectors = run(duty_pad=0.45)
    vectors[1] = vectors[1] * 1.2 / VDD
    assert loop.measure(time, vectors, VDD, supply_dqs=1.2)["duty_dqs_pct"] == pytest.approx(45, abs=0.05)
    assert loop.measure(time, vectors, VDD)["duty_dqs_pct"] < 44


def test_shift_sign_follows_the_copy():
    figures = loop.measure(*run(12e-12, 2e-12), VDD)
    assert figures["phase_error_mon_shift_ps"] == pytest.approx(-10, abs=0.5)


def test_power_halves_are_not_swapped():
    figures = loop.measure(*run(current_off=-3e-3, current_on=-1e-3), VDD)
    assert figures["power_copy_off_mw"] == pytest.approx(5.4, rel=0.01)
    assert figures["power_copy_on_mw"] == pytest.approx(1.8, rel=0.01)
    assert figures["power_mw"] == pytest.approx(5.4 - 3.6 / 8, rel=0.01)


def test_cycle_power():
    assert loop.COPY_SHARE == 1 / 8
    assert loop.cycle_power(4.0, 6.0) == pytest.approx(4.25)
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
        return dict(answer)

    answer = {"model_error_pct": 12.5, "step_ps": -40.0, "first_cycle": 4, "last_cycle": 21, "worst_cycle": 7,
              "model_codes": (4, 10), "table_cpu_minutes": 2.0, "pair": ((4, 9), (4, 10)),
              "model_pair": ((4, 9), (4, 10)), "mismatch": None,
              "apart": [(9, (4, 9), (4, 11), 2), (10, (4, 8), (4, 9), 1)]}
    empty.agreement = agreement
    assert loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES) == 12.5
    assert calls == [(2, (4, 7), True, True, PERIOD, True)]
    printed = capsys.readouterr().out
    assert "lock pair: transistors 4 9 and 4 10, model 4 9 and 4 10" in printed
    assert "codes apart in 2 cycles, at most 2 fine steps (model longer when positive) in cycle 9" in printed
    assert "cycle 10: transistors 4 8, model 4 9, +1" in printed
    assert "different pairs" not in printed

    # another pair, or none, is said and returns the failing figure that agreement() set
    answer.update({"model_error_pct": 100.0, "model_pair": ((4, 10), (4, 11)),
                   "mismatch": "the model froze at 4 10 and 4 11"})
    assert loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES) == 100.0
    printed = capsys.readouterr().out
    assert "model 4 10 and 4 11" in printed and "different pairs (the model froze at 4 10 and 4 11)" in printed
    answer.update({"model_pair": None, "mismatch": "the model did not lock"})
    loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES)
    assert "model none" in capsys.readouterr().out

    def broken(*arguments):
        raise MeasureError("table deck failed")

    empty.agreement = broken
    with pytest.raises(MeasureError):
        loop.model_agreement(tmp_path / "model", 2, [], (4, 7), time, vectors, VDD, MINUTES)


def records_of(actions, coarse, fine, first=3, locked_at=None):
    """Logged cycles from `first` on, one a character of actions; each U or D moves the fine code after its cycle."""
    records = []
    for index, action in enumerate(actions):
        cycle = first + index
        records.append({"cycle": cycle, "time": cycle * 8 * PERIOD, "early": int(action == "U"), "action": action,
                        "coarse": coarse, "fine": fine,
                        "locked": int(locked_at is not None and cycle >= locked_at)})
        fine += {"U": 1, "D": -1}.get(action, 0)
    return records


def test_unlocked_summary_known_answers():
    summary = loop.unlocked_summary(2, records_of("--U--U--U--D--U", 4, 7), (4, 7))
    assert summary["logged_cycles"] == 15
    assert (summary["fine_actions"], summary["up_actions"], summary["down_actions"]) == (5, 4, 1)
    assert summary["last_actions"] == "UUUDU"
    # the last record holds the code in force during its cycle, before its own action
    assert summary["last_code"] == (4, 9)
    assert summary["moved_steps"] == 2
    assert summary["locked_cycles"] == 0
    down = loop.unlocked_summary(2, records_of("--D--D--D", 6, 5), (6, 5))
    assert down["moved_steps"] == -2 and down["last_code"] == (6, 3)
    assert loop.unlocked_summary(2, records_of("--D--D--D", 6, 5), (5, 5))["moved_steps"] == 8
    long = loop.unlocked_summary(2, records_of("--U" * 5, 2, 4), (2, 4))
    assert long["last_actions"] == "UUUUU" and long["fine_actions"] == 5
    lost = loop.unlocked_summary(2, records_of("--U--D---", 3, 8, locked_at=9), (3, 8))
    assert lost["locked_cycles"] == 3


def test_unlocked_summary_without_cycles_after_the_preset_fails():
    with pytest.raises(MeasureError):
        loop.unlocked_summary(20, records_of("--U", 4, 7), (4, 7))


def test_end_phase_error_sign_and_size():
    for error in (-30e-12, 45e-12):
        time, vectors = run(error_low=error, error_high=error)
        assert loop.end_phase_error(time, vectors[0], vectors[1], VDD) == pytest.approx(error, abs=0.3e-12)
    time, vectors = run(error_low=-30e-12, error_high=20e-12)
    assert loop.end_phase_error(time, vectors[0], vectors[1], VDD) == pytest.approx(20e-12, abs=0.3e-12)
    with pytest.raises(MeasureError):
        loop.end_phase_error(time, vectors[0], np.full_like(time, 0.1), VDD)
    with pytest.raises(MeasureError):
        loop.end_phase_error(time[:100], vectors[0][:100], vectors[1][:100], VDD)


def test_report_unlocked_prints_its_figures(capsys):
    time, vectors = run()
    loop.report_unlocked(2, records_of("--U--U--D", 5, 9), (5, 9), time, vectors, VDD)
    printed = capsys.readouterr().out
    assert "last code 5 11, moved +2 fine steps from the start" in printed
    assert "fine_actions = 3" in printed and "down_actions = 1" in printed
    assert "end_phase_error_ps = 5" in printed
    vectors[1] = np.full_like(time, 0.1)
    loop.report_unlocked(2, records_of("--U--U--D", 5, 9), (5, 9), time, vectors, VDD)
    printed = capsys.readouterr().out
    assert "no pad error over the last logic cycle" in printed and "end_phase_error_ps" not in printed


def test_presets_read_and_checked(tmp_path):
    path = tmp_path / "presets.toml"
    path.write_text("[carry.tt]\ncoarse = 7\nfine = 7\n[carry.ss]\ncoarse = 25\nfine = 3\n"
                    "[whole.tt]\ncoarse = 0\nfine = 15\n")
    assert loop.presets("tt", "carry", path) == (7, 7)
    assert loop.presets("ss", "carry", path) == (25, 3)
    assert loop.presets("tt", "whole", path) == (0, 15)
    with pytest.raises(MeasureError, match="no carry preset for corner"):
        loop.presets("nokit", "carry", path)
    with pytest.raises(MeasureError, match="no whole preset for corner ss"):
        loop.presets("ss", "whole", path)
    for text in ("[carry.tt]\ncoarse = 26\nfine = 7\n", "[carry.tt]\ncoarse = -1\nfine = 7\n",
                 "[carry.tt]\ncoarse = 7\nfine = 2\n", "[carry.tt]\ncoarse = 7\nfine = 16\n",
                 "[carry.tt]\ncoarse = 7\nfine = 7.0\n", "[carry.tt]\ncoarse = 7\n",
                 "[carry.tt]\ncoarse = true\nfine = 7\n", "[tt]\ncoarse = 7\nfine = 7\n", "carry = 7\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            loop.presets("tt", "carry", path)
    path.write_text("[carry.tt\ncoarse = 7\n")
    with pytest.raises(MeasureError):
        loop.presets("tt", "carry", path)
    with pytest.raises(MeasureError, match="no such file"):
        loop.presets("tt", "carry", tmp_path / "missing.toml")


def test_committed_presets_are_loop_codes():
    for kind in ("carry", "whole"):
        for corner in ("tt", "ss", "ff"):
            coarse, fine = loop.presets(corner, kind)
            assert 0 <= coarse <= loop.COARSE_TOP and loop.FINE_LOW <= fine <= loop.FINE_HIGH


def test_carry_path_known_answers():
    # up through 6, 15 to 7, 6, the third move
    assert loop.carry_path((6, 13), (7, 8)) == ([(6, 13), (6, 14), (6, 15), (7, 6), (7, 7), (7, 8), (7, 9)], 3)
    # down through 3, 3 to 2, 12, the second move
    assert loop.carry_path((3, 4), (2, 10)) == ([(3, 4), (3, 3), (2, 12), (2, 11), (2, 10)], 2)
    assert loop.carry_path((7, 4), (7, 8)) == ([(7, 4), (7, 5), (7, 6), (7, 7), (7, 8), (7, 9)], None)
    # from below the pair 6, 15 and 7, 6 straddles the carry: the loop reads late only after it
    assert loop.carry_path((6, 14), (7, 5)) == ([(6, 14), (6, 15), (7, 6)], 2)
    # from above it stops at L's own place
    assert loop.carry_path((7, 8), (7, 5)) == ([(7, 8), (7, 7), (7, 6), (7, 5)], None)
    with pytest.raises(MeasureError):
        loop.carry_path((24, 5), (26, 6))


def test_carry_presets_rule():
    # a carry up lands at fine 6 and a carry down at fine 12, so locks at 6 to 8 and 10 to 12 have them
    assert loop.carry_presets((7, 8)) == [(6, 14), (6, 13)]
    assert loop.carry_presets((7, 6)) == [(6, 14), (6, 13)]
    assert loop.carry_presets((2, 10)) == [(3, 4), (3, 5)]
    assert loop.carry_presets((3, 12)) == [(4, 4), (4, 5)]
    assert loop.carry_presets((7, 5)) == [(6, 14), (6, 13)]
    # fine 9 lies three codes from either landing
    assert loop.carry_presets((7, 9)) == []


def test_carry_presets_wider_landing():
    # fine 9 has carries three codes away, up from below and down from above
    assert loop.carry_presets((3, 9), near=3) == [(2, 14), (4, 4), (2, 13), (4, 5)]
    # fine 4 has none: from below 1, 15 is the pair's late place and from above 2, 4 its early one
    assert loop.carry_presets((2, 4), near=3) == []


def test_committed_carry_presets_follow_the_rule():
    import model

    table = loop.read_presets()["carry"]
    for corner in ("tt", "ss", "ff"):
        lock = model.lock_code(corner)
        entry = table[corner]
        preset = loop.presets(corner, "carry")
        if entry.get("carry", True) is False:
            # a lock pair with no carry near it, listed as such: the rule has no candidate even
            # one code wider for the pair's early code, and the preset is a plain step of two or
            # three codes above the pair's late place
            early, late = (tuple(code) for code in entry["pair"])
            assert loop.position(late) == loop.position(early) + 1
            assert abs(loop.position(early) - loop.position(lock)) <= 1
            assert loop.carry_presets(early, near=loop.CARRY_NEAR + 1) == []
            assert 2 <= loop.position(preset) - loop.position(late) <= 3
            continue
        near = entry.get("near", loop.CARRY_NEAR)
        candidates = loop.carry_presets(lock, near)
        assert preset in candidates, (
            f"the carry preset at {corner} does not suit the lock code {lock}: choose one of {candidates}")
        if near != loop.CARRY_NEAR:
            assert loop.carry_presets(lock, near - 1) == [], f"{corner}: a carry nearer than {near} codes exists"


def test_rail_starts(tmp_path):
    import model

    assert loop.rail_starts("tt") == model.rail_starts("tt")
    committed = loop.rail_starts("ss_cold")
    assert set(committed) == {"vcoarse0", "vline0", "vcopy0"} and 1.3 < committed["vline0"] < 1.5
    path = tmp_path / "presets.toml"
    path.write_text("[rails.hot]\nvdd_coarse = 1.52\nvdd_line = 1.51\nvdd_copy = 1.69\n")
    assert loop.rail_starts("hot", path) == {"vcoarse0": 1.52, "vline0": 1.51, "vcopy0": 1.69}
    with pytest.raises(MeasureError, match="holds corner nokit"):
        loop.rail_starts("nokit", path)
    for text in ("[rails.hot]\nvdd_coarse = 1.52\nvdd_line = 1.51\n",
                 "[rails.hot]\nvdd_coarse = 1.52\nvdd_line = 15.1\nvdd_copy = 1.69\n",
                 "[rails.hot]\nvdd_coarse = 1.52\nvdd_line = 1\nvdd_copy = 1.69\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            loop.rail_starts("hot", path)


def test_modes_and_their_start(monkeypatch, tmp_path):
    with pytest.raises(MeasureError, match="give the mode"):
        loop.main([])
    with pytest.raises(MeasureError, match="give the mode"):
        loop.main(["preset"])
    with pytest.raises(MeasureError, match="give the mode"):
        loop.main(["carry", "whole"])
    assert loop.start_of("reset", "tt") is None
    assert loop.start_of("carry", "tt") == loop.presets("tt", "carry")
    assert loop.start_of("whole", "ss") == loop.presets("ss", "whole")
    assert set(loop.MODES) == {"carry", "whole", "reset"}


# The loop deck's own control block, around a stand-in circuit: the real logic and transistors
# are replaced by an Icarus module that raises locked, and mon_en two cycles later, after a set
# number of clk_logic edges, or never, and the saved nodes are resistors. It shows that the block
# ends once and writes its waves whether the run stops at lock or reaches tstop, on the d_cosim
# and Icarus set-up that the loop deck uses; it says nothing of the loop itself.
STAND_IN = """`timescale 1ps/1ps
module stand_in #(parameter int LOCK_CYCLES = 0, parameter int MON_CYCLES = 2) (
    input  logic clk,
    input  logic early,
    input  logic mon_early,
    output logic locked,
    output logic mon_en
);
  int cycle = 0;
  initial begin
    locked = 1'b0;
    mon_en = 1'b0;
  end
  always @(posedge clk) begin
    cycle  <= cycle + 1;
    locked <= LOCK_CYCLES > 0 && cycle >= LOCK_CYCLES;
    mon_en <= LOCK_CYCLES > 0 && MON_CYCLES > 0 && cycle >= LOCK_CYCLES + MON_CYCLES;
  end
endmodule
"""

STAND_IN_CIRCUIT = """loop deck control block around a stand-in circuit
.param period=1.25n tstep=5p tstop={tstop} thold={thold} vdd=1.8
vsrc ref_in 0 pulse(0 {{vdd}} {{period}} 125p 125p {{period/2-125p}} {{period}})
vclk clk_logic 0 pulse(0 {{vdd}} {{period}} 125p 125p {{4*period-125p}} {{8*period}})
vcore vdd 0 {{vdd}}
rpad vdd dqs_pad 1k
rwr dqs_pad clk_wr 1k
rend clk_wr 0 1k
.subckt rails vdd
rline vdd vdd_line 1k
rcopy vdd_line vdd_copy 1k
rend vdd_copy 0 1k
.ends
xdll vdd rails
vearly early 0 0
vmon mon_early 0 0
.model tologic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model fromlogic dac_bridge(out_low=0 out_high={{vdd}} t_rise=150p t_fall=150p)
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1n
ain [clk_logic early mon_early] [d_clk d_early d_mon] tologic
alogic [d_clk d_early d_mon] [d_locked d_mon_en] logic
aout [d_locked d_mon_en] [locked mon_en] fromlogic
.tran {{tstep}} {{tstop}}
"""


def deck_lines(pattern):
    """Lines of bench/loop.sp that match a pattern, and its control block."""
    text = (loop.ROOT / "bench" / "loop.sp").read_text()
    lines = [line for line in text.splitlines() if re.match(pattern, line)]
    block = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    assert lines and block, "bench/loop.sp has no such lines or no control block"
    return "\n".join(lines) + "\n", block.group(0)


def run_stand_in(folder, lock_cycles, mon_cycles=2, tstop=100e-9, thold=10e-9):
    """End time of the waves that the deck wrote, in s; a hang fails at the timeout."""
    folder.mkdir()
    (folder / "stand_in.sv").write_text(STAND_IN)
    build = subprocess.run(["iverilog", "-g2012", f"-Pstand_in.LOCK_CYCLES={lock_cycles}",
                            f"-Pstand_in.MON_CYCLES={mon_cycles}", "-o", "logic.vvp", "stand_in.sv"],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    saved, control = deck_lines(r"\.(csparam|save) ")
    deck = STAND_IN_CIRCUIT.format(tstop=tstop, thold=thold) + saved + control + ".end\n"
    (folder / "deck.sp").write_text(deck)
    # stdin stays open, as a terminal's would: a second start of the finished transient leaves
    # ngspice waiting on it, and only an end of input would let it quit
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.PIPE, stdout=log,
                                   stderr=subprocess.STDOUT)
        try:
            status = process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            pytest.fail("ngspice did not end within 60 s: " + (folder / "ngspice.log").read_text()[-1500:])
        finally:
            process.stdin.close()
    assert status == 0, (folder / "ngspice.log").read_text()[-2000:]
    time, vectors = loop.waves.load_wrdata(folder / "waves.txt", 8)
    return time[-1], vectors


def test_control_block_ends_when_the_loop_never_locks(tmp_path):
    end, vectors = run_stand_in(tmp_path / "never", 0)
    assert end == pytest.approx(100e-9, abs=10e-12)
    assert np.max(vectors[4]) < 0.1


def test_control_block_stops_thold_after_mon_en(tmp_path):
    # locked after edge 4 of clk_logic (30 ns plus the 1 ns output delay), mon_en two cycles later
    end, vectors = run_stand_in(tmp_path / "locks", 3)
    time_on = 3 * 10e-9 + 1.25e-9 + 20e-9 + 1e-9
    assert end == pytest.approx(time_on + 10e-9, abs=0.3e-9)
    assert vectors[5][-1] > 1.7


def test_control_block_ends_when_mon_en_never_rises(tmp_path):
    end, vectors = run_stand_in(tmp_path / "no_monitor", 3, mon_cycles=0)
    assert end == pytest.approx(100e-9, abs=10e-12)
    assert vectors[4][-1] > 1.7 and np.max(vectors[5]) < 0.1


# phase error at both codes of the lock pair

LOW_CODE, HIGH_CODE = (7, 7), (7, 8)


def dither(errors, codes=None, garbage=200e-12, cycles=12):
    """Reference and pad edges, and records, of a loop dithering between two codes: each logic
    cycle's code from `codes`, locked from cycle 9 on. A settled edge carries its code's error
    from `errors`; the first SETTLE_EDGES edges of each stay at a code carry `garbage`."""
    codes = codes or [LOW_CODE] * 3 + [HIGH_CODE] * 3 + [LOW_CODE] * 6
    ref = REF_DELAY + PERIOD * np.arange(8 * cycles)
    pad, records, previous, stay = [], [], None, 0
    for cycle in range(cycles):
        code = codes[cycle]
        stay = stay + 1 if code == previous else 0
        for edge in range(8):
            settled = 8 * stay + edge >= loop.SETTLE_EDGES
            pad.append(ref[8 * cycle + edge] + (errors[code] if settled else garbage))
        records.append({"cycle": cycle, "time": ref[8 * cycle + 4] + 0.3 * PERIOD, "early": 0, "action": "-",
                        "coarse": code[0], "fine": code[1], "locked": int(cycle >= 9)})
        previous = code
    # the locked tail: cycle 10's edges
    tail = [(ref[80], ref[87])]
    return records, ref, np.array(pad), tail


def test_pair_phase_known_answers():
    records, ref, pad, tail = dither({LOW_CODE: -6e-12, HIGH_CODE: 9e-12})
    codes = loop.pair_phase(records, (LOW_CODE, HIGH_CODE), LOW_CODE, ref, pad, tail)
    # each stay of three cycles gives 14 edges: none of its first cycle, six of its second, eight of its third
    assert [(code, dither_edges, tail_edges) for code, _, dither_edges, tail_edges in codes] == [
        (LOW_CODE, 28, 8), (HIGH_CODE, 14, 0)]
    assert codes[0][1] == pytest.approx(-6e-12, abs=1e-15)
    assert codes[1][1] == pytest.approx(9e-12, abs=1e-15)
    assert loop.pair_error(codes) == (pytest.approx(9.0), None)


def test_pair_phase_twice_the_error_and_either_sign():
    records, ref, pad, tail = dither({LOW_CODE: -12e-12, HIGH_CODE: 18e-12})
    assert loop.pair_error(loop.pair_phase(records, (LOW_CODE, HIGH_CODE), LOW_CODE, ref, pad, tail))[0] == \
        pytest.approx(18.0)
    records, ref, pad, tail = dither({LOW_CODE: 6e-12, HIGH_CODE: -9e-12})
    assert loop.pair_error(loop.pair_phase(records, (LOW_CODE, HIGH_CODE), LOW_CODE, ref, pad, tail))[0] == \
        pytest.approx(-9.0)


def test_pair_error_worst_in_both_orders():
    for first, second, worst in ((-12e-12, 9e-12, -12.0), (9e-12, -12e-12, -12.0), (4e-12, 15e-12, 15.0),
                                 (15e-12, 4e-12, 15.0)):
        codes = [(LOW_CODE, first, 10, 0), (HIGH_CODE, second, 10, 8)]
        assert loop.pair_error(codes)[0] == pytest.approx(worst)


def test_pair_phase_tail_goes_to_the_frozen_code():
    # frozen at the high code, the tail's edges count there; here the tail has the low code's
    # error, so the high code's mean moves to (14 * 9 + 8 * -6) / 22
    records, ref, pad, tail = dither({LOW_CODE: -6e-12, HIGH_CODE: 9e-12})
    codes = loop.pair_phase(records, (LOW_CODE, HIGH_CODE), HIGH_CODE, ref, pad, tail)
    assert (codes[0][3], codes[1][3]) == (0, 8)
    assert codes[1][1] == pytest.approx((14 * 9e-12 - 8 * 6e-12) / 22, abs=1e-15)


def test_pair_phase_skips_the_unsettled_edges_and_earlier_cycles():
    records, ref, pad, tail = dither({LOW_CODE: -6e-12, HIGH_CODE: 9e-12}, garbage=-500e-12)
    assert loop.pair_error(loop.pair_phase(records, (LOW_CODE, HIGH_CODE), LOW_CODE, ref, pad, tail))[0] == \
        pytest.approx(9.0)
    # records up to cycle 5 left out: only cycles 6 to 8 of the low code remain, and the high code has none
    codes = loop.pair_phase(records, (LOW_CODE, HIGH_CODE), LOW_CODE, ref, pad, tail, after=5)
    assert codes[0][2] == 14 and codes[1][1] is None and codes[1][2] == 0


def test_pair_code_without_a_settled_edge_gives_a_failing_figure():
    records, ref, pad, tail = dither({LOW_CODE: -6e-12, HIGH_CODE: 9e-12})
    codes = loop.pair_phase(records, ((7, 6), LOW_CODE), LOW_CODE, ref, pad, tail)
    assert codes[0][1] is None
    value, reason = loop.pair_error(codes)
    assert value == loop.UNMEASURED_PHASE_PS and value > 40 and "code 7 6" in reason


def test_cycle_edges_need_the_whole_cycle():
    records, ref, _, _ = dither({LOW_CODE: 0.0, HIGH_CODE: 0.0})
    assert loop.cycle_edges(records[2], ref) == pytest.approx(ref[16:24])
    assert loop.cycle_edges(records[11], ref[:94]) is None
    assert loop.cycle_edges({"time": ref[3]}, ref) is None


def test_read_decisions_from_reset(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("3 100 0 - 0 3 0\n4 200 0 - 1 3 0\n")
    preset, records = loop.read_decisions(path, preset_line=False)
    assert preset == -1 and [record["coarse"] for record in records] == [0, 1]
    with pytest.raises(MeasureError):
        loop.read_decisions(path)
    path.write_text("preset 2\n3 100 0 - 0 3 0\n")
    with pytest.raises(MeasureError):
        loop.read_decisions(path, preset_line=False)


# The harness in Icarus alone, with the detector reading early throughout: the preset write,
# or in a run from reset the write that turns the monitor off, and the log.
HARNESS_BENCH = """`timescale 1ps/1ps
module harness_bench;
  logic clk = 0;
  logic [25:0] coarse_sel;
  logic [4:0] fine_swa, mon_swa;
  logic [5:0] fine_swb, mon_swb;
  logic mon_en, locked;
  loop_harness #(.PRESET_COARSE(6), .PRESET_FINE(13), .PRESET_LOAD(PRESET_BIT)) harness (
      .clk(clk), .early(1'b1), .mon_early(1'b0), .*);
  always #5000 clk = ~clk;
  initial begin
    repeat (9) @(posedge clk);
    #1 $display("monitor enable %b", harness.u_logic.mon_enable);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("load", [0, 1])
def test_harness_start_write(tmp_path, load):
    (tmp_path / "bench.sv").write_text(HARNESS_BENCH.replace("PRESET_BIT", f"1'b{load}"))
    sources = sorted(str(path) for path in (loop.ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", "harness_bench", "-o", "bench.vvp", "bench.sv", *sources],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "monitor enable 0" in done.stdout, done.stdout
    preset, records = loop.read_decisions(tmp_path / "decisions.txt", preset_line=bool(load))
    codes = [(record["coarse"], record["fine"]) for record in records if record["cycle"] in (4, 5, 6)]
    if load:
        assert preset == 2 and codes == [(6, 13)] * 3
    else:
        # the search steps the coarse code once a cycle from coarse 0, fine 3
        assert preset == -1 and codes == [(0, 3), (1, 3), (2, 3)]


def test_judged_codes_and_the_worst_of_three():
    assert loop.judged_codes(((2, 3), (2, 4)), (2, 4), 0) == ((2, 3), (2, 4))
    # a freeze on U U D D at 2, 12 judges 2, 11, 2, 12 and 2, 13
    assert loop.judged_codes(((2, 12), (2, 13)), (2, 12), 1) == ((2, 11), (2, 12), (2, 13))
    assert loop.judged_codes(((3, 12), (4, 3)), (4, 3), 1) == ((3, 12), (4, 3), (4, 4))
    codes = [((2, 11), -41.9e-12, 14, 0), ((2, 12), -12.7e-12, 28, 16), ((2, 13), 8.1e-12, 14, 0)]
    assert loop.pair_error(codes) == (pytest.approx(-41.9), None)
    assert loop.pair_error(codes[::-1]) == (pytest.approx(-41.9), None)
    codes[2] = ((2, 13), 50e-12, 14, 0)
    assert loop.pair_error(codes) == (pytest.approx(50.0), None)
    figure, reason = loop.pair_error(codes[:2] + [((2, 13), None, 0, 0)])
    assert figure == loop.UNMEASURED_PHASE_PS and "2 13" in reason
