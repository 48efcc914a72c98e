"""Tests of the linereg bench's figures on synthetic runs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import linereg  # noqa: E402
from lines import BenchError  # noqa: E402

PERIOD = linereg.PERIOD
VDD = 1.8
STEP = 5e-12
LINE, COARSE, COPY_REST = 1.52, 1.55, 1.68
TAU = 2.5e-9
VDSAT = 0.1
COUNTS = {"line": 4, "copy": 4, "coarse": 2}
LOADS = {"line": 1.0e-3, "copy": 0.9e-3, "coarse": 0.2e-3}
BLEED = 12e-6
FINE_KICK = -8e-3
COARSE_STEP = -3e-3
GATES = {"dqs": 2e-6, "clk": 0.2e-6, "replica": 0.21e-6, "monitor": 0.19e-6}
COARSE_LOAD_STEP = 15e-6


# run folder

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def cells(counts=COUNTS, odd=False):
    lines = [".subckt linereg vdd vdd_coarse vdd_line vdd_copy vss"]
    for rail, prefix in (("line", "XFL"), ("copy", "XFC"), ("coarse", "XFK")):
        for k in range(1, counts[rail] + 1):
            width = 50 if odd and rail == "copy" and k == 2 else 100
            lines.append(f"{prefix}{k} vdd g vdd_{rail} vss sky130_fd_pr__nfet_03v3_nvt w={width} l=0.9 ad=29 as=29")
    lines += ["XBL vdd_line vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=21", ".ends linereg"]
    return "\n".join(lines) + "\n"


def decay_means(start, size, count, tau=TAU):
    """Mean over each period from start of size * exp(-t / tau)."""
    k = np.arange(count)
    return size * tau / PERIOD * (np.exp(-k * PERIOD / tau) - np.exp(-(k + 1) * PERIOD / tau))


def square(t):
    return VDD * (np.mod(t, PERIOD) < PERIOD / 2)


def rails(t, copy_offset=0.2e-3, coarse_level=COARSE):
    after = lambda at: np.clip(t - at, 0, None)
    line = LINE + np.where(t >= linereg.T_FINE, FINE_KICK * np.exp(-after(linereg.T_FINE) / TAU), 0.0)
    coarse = coarse_level + np.where(t >= linereg.T_COARSE, COARSE_STEP * (1 - np.exp(-after(linereg.T_COARSE) / TAU)), 0)
    on = LINE + copy_offset + (COPY_REST - LINE - copy_offset) * np.exp(-after(linereg.T_ON) / TAU)
    copy = np.where(t < linereg.T_ON, COPY_REST, on)
    off = copy[np.searchsorted(t, linereg.T_OFF)] + 2e-3 * after(linereg.T_OFF) / PERIOD
    copy = np.where(t >= linereg.T_OFF, off, copy)
    return line, coarse, copy


def codes_at(t, coarse, fine):
    coarse_next, fine_next = linereg.steps(coarse, fine)
    a0, b0 = linereg.crossing_points(fine)
    a1, b1 = linereg.crossing_points(fine_next)
    fine_on = t >= linereg.T_FINE
    return {"coarse_code": np.where(t >= linereg.T_COARSE, coarse_next, coarse).astype(float),
            "coarse_hot": np.ones_like(t), "fine_a": np.where(fine_on, a1, a0).astype(float),
            "fine_a_hot": np.ones_like(t), "fine_b": np.where(fine_on, b1, b0).astype(float),
            "fine_b_hot": np.ones_like(t), "copy_a": np.full_like(t, a0), "copy_a_hot": np.ones_like(t),
            "copy_b": np.full_like(t, b0), "copy_b_hot": np.ones_like(t)}


def make_run(folder, process="tt", vdd=1.8, temp=25, code=(4, 6), copy_offset=0.2e-3, ripple_mv=2.0,
             counts=COUNTS, sat_dip=0.0, line_dip=0.0, skip=(), garble=None, coarse_level=COARSE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at {process}, {vdd} V, {temp} C\n")
    (folder / "cells.spice").write_text(cells(counts))
    typical = linereg.is_typical(process, vdd, temp)
    linereg.write_raw(folder / "codes.raw", linereg.schedule(*code, typical))

    t = np.arange(0, linereg.T_END + STEP / 2, STEP)
    line, coarse, copy = rails(t, copy_offset, coarse_level)
    # a dip of the margin and a bump on vdd_line after mon_en falls, for the worst-of checks
    dip = np.where(np.abs(t - (linereg.LEVEL_START + 2 * PERIOD)) < 20e-12, sat_dip, 0.0)
    bump = np.where((t > linereg.T_OFF + PERIOD) & (t < linereg.T_OFF + 2 * PERIOD), line_dip, 0.0)
    line = line + bump
    mon = VDD * ((t >= linereg.T_ON) & (t < linereg.T_OFF))
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(ref_in)": square(t), "v(mon_en)": mon,
               "v(xdll.line)": square(t), "v(xdll.xmon.line)": square(t),
               "v(xdll.vdd_line)": line, "v(xdll.vdd_coarse)": coarse, "v(xdll.vdd_copy)": copy,
               "v(xdll.xreg.gl)": np.full_like(t, VDD - 0.05e-3), "v(xdll.xreg.gc)": np.full_like(t, VDD - 0.9e-3)}
    for rail in linereg.RAILS:
        columns[linereg.follower(rail, "id")] = np.full_like(t, (LOADS[rail] + BLEED) / counts[rail])
        columns[linereg.follower(rail, "vdsat")] = np.full_like(t, VDSAT) + dip
        columns[linereg.bleeder(rail)] = np.full_like(t, -BLEED)
    columns.update(codes_at(t, *code))
    # the coarse line draws COARSE_LOAD_STEP more a code after the coarse step
    moved = linereg.steps(*code)[0] - code[0]
    rise = np.clip((t - linereg.T_COARSE) / (2 * PERIOD), 0, 1) * COARSE_LOAD_STEP * moved
    columns[linereg.follower("coarse", "id")] = columns[linereg.follower("coarse", "id")] + rise / counts["coarse"]
    if garble:
        garble(columns)
    if "main" not in skip:
        write_table(folder / "main.txt", columns)

    levels = {"line": LINE, "coarse": coarse_level, "copy": LINE + copy_offset}
    row = {"time": np.array([0.0, 1e-12]), "v(vdd)": np.full(2, VDD), "v(xdll.line)": np.full(2, LINE),
           "v(xdll.xmon.line)": np.full(2, LINE)}
    row.update({linereg.rail(rail): np.full(2, levels[rail]) for rail in linereg.RAILS})
    row.update({linereg.gate(group): np.full(2, -current) for group, current in GATES.items()})
    if "static.txt" not in skip:
        write_table(folder / "static.txt", row)
    # an operating point's wrdata names its first column after a vector
    rest = {"vdd": np.array([VDD]), "v(vdd)": np.array([VDD])}
    rest.update({linereg.rail(rail): np.array([COPY_REST]) for rail in linereg.RAILS})
    if "start.txt" not in skip:
        write_table(folder / "start.txt", rest)

    linereg.write_raw(folder / "first.raw", {"line": line[0], "coarse": coarse[0]})
    linereg.write_raw(folder / "loaded.raw", {**levels, **{f"i{rail}": LOADS[rail] for rail in linereg.RAILS}})
    if typical and "ripple" not in skip:
        tr = np.arange(0, 116e-9, 0.25e-9)
        wave = np.sin(2 * np.pi * 10e6 * np.clip(tr - 5e-9, 0, None))
        ripple = {"time": tr, "v(vdd)": VDD + 0.01 * wave}
        for rail in linereg.RAILS:
            ripple[f"v(r{rail})"] = levels[rail] + ripple_mv / 2e3 * np.sin(2 * np.pi * 10e6 * (tr - 5e-9) - 0.3)
            ripple[f"@r.{linereg.STANDIN[rail]}.rend1[i]"] = np.full_like(tr, -LOADS[rail])
        write_table(folder / "ripple.txt", ripple)
    return folder


CODES = "[tt]\ncoarse = 4\nfine = 6\n\n[ss]\ncoarse = 7\nfine = 7\n"


@pytest.fixture(autouse=True)
def corner_codes(monkeypatch, tmp_path_factory):
    """Lock codes of the tests' own, and no signoff environment."""
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    path = tmp_path_factory.mktemp("codes") / "lock_codes.toml"
    path.write_text(CODES)
    monkeypatch.setattr(linereg, "LOCK_CODES", path)


# known answers

def test_levels_margins_and_currents(tmp_path):
    result = linereg.figures(make_run(tmp_path))
    assert result["drop_line_mv"] == pytest.approx((VDD - LINE) * 1e3, abs=1e-6)
    assert result["drop_coarse_mv"] == pytest.approx((VDD - COARSE) * 1e3, abs=1e-6)
    # the copy is still 0.16 V * exp(-16 periods / tau) above its settled level
    residual = (COPY_REST - LINE - 0.2e-3) * np.mean(decay_means(0, 1, 22)[16:])
    assert result["copy_minus_line_mv"] == pytest.approx(0.2 + residual * 1e3, abs=1e-6)
    assert result["sat_line_mv"] == pytest.approx((VDD - LINE - VDSAT) * 1e3, abs=1e-6)
    assert result["sat_coarse_mv"] == pytest.approx((VDD - COARSE - VDSAT) * 1e3, abs=1e-6)
    for rail in linereg.RAILS:
        assert result[f"load_{rail}_ma"] == pytest.approx(LOADS[rail] * 1e3, rel=1e-9)
    assert result["bias_ua"] == pytest.approx(3 * BLEED * 1e6, rel=1e-9)
    assert result["gate_line_sag_mv"] == pytest.approx(0.05, abs=1e-6)
    assert result["gate_copy_sag_mv"] == pytest.approx(0.9, abs=1e-6)
    assert (result["code_coarse"], result["code_fine"]) == (4, 6)


def test_copy_below_the_line_reads_negative(tmp_path):
    above = linereg.figures(make_run(tmp_path / "above", copy_offset=0.7e-3))["copy_minus_line_mv"]
    below = linereg.figures(make_run(tmp_path / "below", copy_offset=-0.7e-3))["copy_minus_line_mv"]
    assert above > 0.6 and below < -0.6
    assert above - below == pytest.approx(1.4, abs=1e-3)


def test_load_current_counts_every_follower(tmp_path):
    result = linereg.figures(make_run(tmp_path, counts={"line": 12, "copy": 12, "coarse": 3}))
    assert result["load_line_ma"] == pytest.approx(1.0, rel=1e-9)
    assert result["load_coarse_ma"] == pytest.approx(0.2, rel=1e-9)


def test_settling_times_from_known_decays(tmp_path):
    result = linereg.figures(make_run(tmp_path))
    band = linereg.BAND

    def expected(means, final):
        outside = np.nonzero(np.abs(means - final) > band)[0]
        return 0.0 if outside.size == 0 else (outside[-1] + 1) * PERIOD * 1e9

    on = decay_means(0, COPY_REST - LINE - 0.2e-3, 22)
    assert result["settle_copy_on_ns"] == pytest.approx(expected(on, np.mean(on[16:])), abs=1e-9)
    assert result["settle_copy_on_ns"] > 10
    fine = decay_means(0, FINE_KICK, 10)
    assert result["settle_line_fine_ns"] == pytest.approx(expected(fine, np.mean(fine[-2:])), abs=1e-9)
    # the kick starts between two points of the 5 ps grid
    assert result["peak_line_fine_mv"] == pytest.approx(abs(fine[0] - np.mean(fine[-2:])) * 1e3, abs=0.05)
    coarse = COARSE_STEP - decay_means(0, COARSE_STEP, 30)
    assert result["settle_coarse_coarse_ns"] == pytest.approx(expected(coarse, np.mean(coarse[-2:])), abs=1e-9)
    assert result["step_coarse_coarse_mv"] == pytest.approx(np.mean(coarse[-2:]) * 1e3, rel=1e-6)
    assert result["settle_line_coarse_ns"] == 0
    assert result["copy_off_rise_mv"] == pytest.approx(7.0, abs=0.05)


def test_settling_counts_periods_either_side_of_the_band():
    mv = 1e-3
    for sign in (1, -1):
        means = sign * np.array([5, 3, 0.6, 0.4, 0.0, 0.0]) * mv
        assert linereg.settling(means, 0.0) == pytest.approx(3 * PERIOD)
    assert linereg.settling(np.array([0.4, -0.4, 0, 0]) * mv, 0.0) == 0.0
    assert linereg.settling(np.array([0.0, 0.6, 0, 0]) * mv, 0.0) == pytest.approx(2 * PERIOD)


def test_settling_refuses_a_rail_still_moving():
    with pytest.raises(BenchError):
        linereg.settling(np.array([5, 3, 2, 1.2]) * 1e-3, 1e-3)


@pytest.mark.parametrize("dip", [0.05, -0.05])
def test_worst_margin_and_line_shift_either_sign(tmp_path, dip):
    result = linereg.figures(make_run(tmp_path, sat_dip=dip, line_dip=dip / 50))
    plain = (VDD - LINE - VDSAT) * 1e3
    assert result["sat_line_min_mv"] == pytest.approx(min(plain, plain - dip * 1e3), abs=1e-6)
    assert result["line_after_mon_off_mv"] == pytest.approx(1.0, abs=0.01)


def test_static_currents_by_group(tmp_path):
    result = linereg.figures(make_run(tmp_path))
    for group, current in GATES.items():
        assert result[f"static_{group}_ua"] == pytest.approx(current * 1e6, rel=1e-9)
    assert result["drop_line_rest_mv"] == pytest.approx((VDD - COPY_REST) * 1e3, abs=1e-6)


def test_ripple_at_typical(tmp_path):
    result = linereg.figures(make_run(tmp_path, ripple_mv=2.0))
    assert result["ripple_line_mv_pp"] == pytest.approx(2.0, rel=2e-3)
    assert result["ripple_line_rejection_db"] == pytest.approx(20.0, abs=0.02)
    doubled = linereg.figures(make_run(tmp_path / "doubled", ripple_mv=4.0))
    assert doubled["ripple_line_mv_pp"] == pytest.approx(4.0, rel=2e-3)


def test_no_ripple_away_from_typical(tmp_path):
    result = linereg.figures(make_run(tmp_path, process="ss", vdd=1.71, temp=125, code=(7, 7)))
    assert "ripple_line_mv_pp" not in result
    assert (result["code_coarse"], result["code_fine"]) == (7, 7)


def test_environment_names_the_corner(tmp_path, monkeypatch):
    folder = make_run(tmp_path, process="ss", vdd=1.71, temp=-40, code=(7, 7))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert linereg.figures(folder)["code_coarse"] == 7
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(BenchError):
        linereg.figures(folder)


# missing or garbled inputs

@pytest.mark.parametrize("missing", ["main", "static.txt", "start.txt", "ripple"])
def test_a_missing_file_fails(tmp_path, missing):
    folder = make_run(tmp_path, skip=(missing,))
    with pytest.raises(BenchError):
        linereg.figures(folder)
    assert linereg.main(["linereg.py", str(folder)]) == 1


def test_a_ripple_run_away_from_typical_fails(tmp_path):
    folder = make_run(tmp_path / "ss", process="ss", vdd=1.71, temp=125, code=(7, 7))
    typical = make_run(tmp_path / "tt")
    (folder / "ripple.txt").write_text((typical / "ripple.txt").read_text())
    with pytest.raises(BenchError):
        linereg.figures(folder)


def test_garbled_table_fails(tmp_path):
    folder = make_run(tmp_path)
    text = (folder / "main.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (folder / "main.txt").write_text("\n".join(text) + "\n")
    assert linereg.main(["linereg.py", str(folder)]) == 1


def test_wrong_codes_fail(tmp_path):
    with pytest.raises(BenchError):
        linereg.figures(make_run(tmp_path / "deck", code=(5, 6)))


def test_codes_in_the_run_must_match(tmp_path):
    def late_fine(columns):
        t = columns["time"]
        columns["fine_a"] = np.where(t >= linereg.T_FINE + 2 * PERIOD, columns["fine_a"][-1], columns["fine_a"][0])
    with pytest.raises(BenchError):
        linereg.figures(make_run(tmp_path, garble=late_fine))


def test_main_run_must_start_at_the_first_runs_level(tmp_path):
    folder = make_run(tmp_path)
    linereg.write_raw(folder / "first.raw", {"line": LINE - 0.3, "coarse": COARSE})
    with pytest.raises(BenchError):
        linereg.figures(folder)
    (folder / "first.raw").unlink()
    with pytest.raises(BenchError):
        linereg.figures(folder)


def test_stopped_line_fails(tmp_path):
    def stopped(columns):
        columns["v(xdll.xmon.line)"] = np.zeros_like(columns["time"])
    with pytest.raises(BenchError):
        linereg.figures(make_run(tmp_path, garble=stopped))


def test_low_line_at_the_static_point_fails(tmp_path):
    folder = make_run(tmp_path)
    text = (folder / "static.txt").read_text().splitlines()
    names = text[0].split()
    values = text[1].split()
    values[names.index("v(xdll.line)")] = "0.0"
    (folder / "static.txt").write_text(text[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(BenchError):
        linereg.figures(folder)


def test_stand_in_off_its_current_fails(tmp_path):
    folder = make_run(tmp_path)
    raw = linereg.read_raw(folder / "loaded.raw")
    raw["iline"] *= 2
    linereg.write_raw(folder / "loaded.raw", raw)
    with pytest.raises(BenchError):
        linereg.figures(folder)


def test_bad_usage_exits_nonzero(tmp_path):
    assert linereg.main(["linereg.py", "a", "b"]) == 2
    assert linereg.main(["linereg.py", str(tmp_path / "nowhere")]) == 1
    assert linereg.main(["linereg.py", "first", str(tmp_path / "nowhere")]) == 1


# steps of the deck

def test_codes_step_writes_the_corner_schedule(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss, 1.71 V, -40 C\n.param x=1\n")
    assert linereg.main(["linereg.py", "codes", str(tmp_path)]) == 0
    raw = linereg.read_raw(tmp_path / "codes.raw")
    assert raw == linereg.schedule(7, 7, False)


def test_schedule_steps_inside_the_loop_codes():
    # fine code 6 is (b, c) = (0, 2): swa2, swb2; code 7 is (3, 1): swa1, swb4
    assert linereg.schedule(4, 6, True) == {"kc0": 4, "kc1": 5, "fa0": 2, "fb0": 2, "fa1": 1, "fb1": 4, "ripple": 1}
    top = linereg.schedule(25, 15, False)
    assert (top["kc1"], top["fa1"], top["fb1"]) == (24, 2, 6)  # code 14 is (4, 2)


def test_lock_code_rejects_bad_tables(tmp_path):
    path = tmp_path / "codes.toml"
    for text in ("[tt]\ncoarse = 4\n", "[tt]\ncoarse = 4\nfine = 2\n", "[tt]\ncoarse = 4.0\nfine = 6\n", "tt = ["):
        path.write_text(text)
        with pytest.raises(BenchError):
            linereg.lock_code("tt", path)
    path.write_text("[tt]\ncoarse = 4\nfine = 6\n")
    assert linereg.lock_code("tt", path) == (4, 6)
    with pytest.raises(BenchError):
        linereg.lock_code("nokit", path)


def test_header_must_name_the_corner(tmp_path):
    (tmp_path / "run.sp").write_text("lenvern linereg bench\n")
    with pytest.raises(BenchError):
        linereg.run_corner(tmp_path / "run.sp")
    assert linereg.main(["linereg.py", "codes", str(tmp_path)]) == 1


def test_rawfile_round_trip_and_garble(tmp_path):
    values = {"line": 1.5224, "coarse": 1.5483, "iline": 9.8e-4}
    linereg.write_raw(tmp_path / "x.raw", values)
    assert linereg.read_raw(tmp_path / "x.raw") == pytest.approx(values)
    (tmp_path / "x.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(BenchError):
        linereg.read_raw(tmp_path / "x.raw")


def test_first_step_averages_the_last_two_periods(tmp_path):
    t = np.arange(0, linereg.FIRST_END + STEP / 2, STEP)
    line = 1.5 + 0.01 * (t > linereg.FIRST_END - 2.5 * PERIOD)
    write_table(tmp_path / "first.txt", {"time": t, "v(xdll.vdd_line)": line, "v(xdll.vdd_coarse)": line + 0.03})
    assert linereg.main(["linereg.py", "first", str(tmp_path)]) == 0
    raw = linereg.read_raw(tmp_path / "first.raw")
    assert raw["line"] == pytest.approx(1.51, abs=1e-5)
    assert raw["coarse"] == pytest.approx(1.54, abs=1e-5)


def test_follower_widths(tmp_path):
    (tmp_path / "cells.spice").write_text(cells())
    assert linereg.follower_widths(tmp_path / "cells.spice") == COUNTS
    (tmp_path / "cells.spice").write_text(cells(odd=True))
    with pytest.raises(BenchError):
        linereg.follower_widths(tmp_path / "cells.spice")
    counts = linereg.follower_widths(ROOT / "spice" / "linereg.spice")
    assert counts["line"] == counts["copy"] > counts["coarse"] > 0


# coarse rail against the line rail

@pytest.mark.parametrize("offset", [-0.02, 0.03])
def test_coarse_minus_line_either_sign(tmp_path, offset):
    result = linereg.figures(make_run(tmp_path, coarse_level=LINE + offset))
    assert result["coarse_minus_line_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


def test_coarse_move_and_current_per_code(tmp_path):
    result = linereg.figures(make_run(tmp_path))
    step = (COARSE_STEP - decay_means(0, COARSE_STEP, 30))[-2:].mean()
    assert result["coarse_per_code_mv"] == pytest.approx(step * 1e3, rel=1e-6)
    assert result["coarse_per_code_mv"] < 0
    assert result["load_coarse_per_code_ua"] == pytest.approx(COARSE_LOAD_STEP * 1e6, rel=1e-6)


def test_per_code_figures_at_the_top_code_step_down(tmp_path):
    # at the top code the step goes one code down, so the figures a code keep their sign
    codes = tmp_path / "codes.toml"
    codes.write_text("[tt]\ncoarse = 25\nfine = 6\n")
    result = linereg.figures(make_run(tmp_path / "run", code=(25, 6)), codes)
    step = (COARSE_STEP - decay_means(0, COARSE_STEP, 30))[-2:].mean()
    assert result["coarse_per_code_mv"] == pytest.approx(-step * 1e3, rel=1e-6)
    assert result["load_coarse_per_code_ua"] == pytest.approx(COARSE_LOAD_STEP * 1e6, rel=1e-6)
