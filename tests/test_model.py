"""Tests of the model bench's measurements, its table files and the model's agreement."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = model.PERIOD_PS
TABLES_TT = ROOT / "tests" / "cases" / "tables_tt.txt"


class FakeEdges:
    """Stands in for model.Edges: edge times in ps by vector name and direction."""

    def __init__(self):
        self.edges = {}

    def add(self, name, rising, times):
        key = (name, rising)
        self.edges[key] = np.sort(np.concatenate([self.edges.get(key, np.array([])), np.asarray(times, float)]))

    def __call__(self, name, rising):
        if (name, rising) not in self.edges:
            raise MeasureError(f"no vector {name}")
        return self.edges[(name, rising)]


# core deck

CORE = {"rx_rise": 143.0, "rx_fall": 182.0, "entry": 160.0, "stage": 105.0, "stage_mid": 98.0, "code0": 220.0,
        "stand_in": 270.0, "finebuf": 122.0, "dqs": 203.0, "clk_wr": 199.0, "replica": 342.0,
        "mon_finebuf": 124.0, "mon_replica": 339.0}
MID = 7


def core_edges(values=CORE, fall_extra=11.0, mid=MID):
    """Edges of the core deck's schedule with known delays: code 0 for reference edges 1 to 5,
    code mid from edge 6 and the top code from edge 14. Falling reference edges take fall_extra
    more in the coarse line. At code mid a stage takes values["stage_mid"]."""
    edges = FakeEdges()
    refs = [n * PERIOD + 78.0 for n in range(1, model.CORE_PERIODS)]
    for rising, rx in ((True, values["rx_rise"]), (False, values["rx_fall"])):
        shift = 0.0 if rising else PERIOD / 2
        wave = not rising
        extra = 0.0 if rising else fall_extra
        edges.add("v(ref_in)", rising, [t + shift for t in refs])
        ck = [t + shift + rx for t in refs]
        edges.add("v(ck)", rising, ck)
        couts = []
        for n, t in enumerate(ck, 1):
            if n <= model.CORE_CODE0_EDGES:
                couts.append(t + values["code0"] + extra)
                continue
            # one wave in flight at a time; the deck's waves at code mid end before the top code
            code, stage = (mid, values["stage_mid"]) if n <= int(model.CORE_TOP_SWITCH_PERIODS) else (model.COARSE_CODES - 1, values["stage"])
            if n not in (model.CORE_MID_EDGE, model.CORE_TOP_EDGE):
                continue
            tap = t + values["entry"] + extra
            for k in range(model.COARSE_CODES - 1 - code, model.COARSE_CODES - 1):
                edges.add(f"v(xcoarse.s{k})", wave, [tap])
                tap += stage
            couts.append(tap)
        edges.add("v(cout)", wave, couts)
        for prefix in ("", "m"):
            fouts = [t + values["stand_in"] for t in couts]
            lines = [t + values[f"{'mon_' if prefix else ''}finebuf"] for t in fouts]
            edges.add(f"v({prefix}fout)", wave, fouts)
            edges.add(f"v({prefix}line)", rising, lines)
            edges.add(f"v({prefix}fb)", rising, [t + values[f"{'mon_' if prefix else ''}replica"] for t in lines])
            if not prefix:
                edges.add("v(dqs_pad)", rising, [t + values["dqs"] for t in lines])
                edges.add("v(clk_wr)", rising, [t + values["clk_wr"] for t in lines])
    ck_rise = edges("v(ck)", True)
    ck_fall = edges("v(ck)", False)
    edges.add("v(clk_logic)", True, [ck_rise[0] + 97.0, ck_rise[8] + 97.0])
    edges.add("v(clk_logic)", False, [ck_rise[4] + 131.0])
    edges.add("v(clk_capture)", True, [ck_fall[6] + 158.0])
    edges.add("v(clk_capture)", False, [ck_rise[7] + 130.0])
    return edges


def test_core_known_delays():
    table = model.core_tables(core_edges(), MID)
    assert table["rx_rise"] == pytest.approx(143.0)
    assert table["rx_fall"] == pytest.approx(182.0)
    assert table["coarse_rise"][0] == pytest.approx(220.0)
    # codes up to the middle one from its own run, the rest stepped on from it at the top code's stages
    assert table["coarse_rise"][1] == pytest.approx(160.0 + 98.0)
    assert table["coarse_rise"][MID] == pytest.approx(160.0 + MID * 98.0)
    assert table["coarse_rise"][MID + 1] == pytest.approx(160.0 + MID * 98.0 + 105.0)
    assert table["coarse_rise"][25] == pytest.approx(160.0 + MID * 98.0 + (25 - MID) * 105.0)
    assert table["coarse_fall"][25] == pytest.approx(171.0 + MID * 98.0 + (25 - MID) * 105.0)
    for name in ("finebuf", "dqs", "clk_wr", "replica", "mon_finebuf", "mon_replica"):
        assert table[f"{name}_rise"] == pytest.approx(CORE[name])
    assert table["logic_rise"] == pytest.approx(97.0)
    assert table["logic_fall"] == pytest.approx(131.0)
    assert table["capture_edge"] == 6
    assert table["capture_rise"] == pytest.approx(158.0)
    assert table["capture_fall"] == pytest.approx(130.0)


def test_core_capture_edge_follows_the_divider():
    edges = core_edges()
    ck_rise, ck_fall = edges("v(ck)", True), edges("v(ck)", False)
    edges.edges[("v(clk_capture)", True)] = np.array([ck_fall[1] + 158.0])
    edges.edges[("v(clk_capture)", False)] = np.array([ck_rise[2] + 130.0])
    assert model.core_tables(edges, MID)["capture_edge"] == 1


def test_core_stage_twice_as_long_doubles_the_step():
    slow = model.core_tables(core_edges(CORE | {"stage": 210.0, "stage_mid": 196.0}), MID)
    steps = np.diff(slow["coarse_rise"][1:])
    assert steps[:MID - 1] == pytest.approx(196.0)
    assert steps[MID - 1:] == pytest.approx(210.0)


@pytest.mark.parametrize("mid", [1, 24, 25])
def test_core_middle_code_at_either_end(mid):
    table = model.core_tables(core_edges(mid=mid), mid)
    at_top = 160.0 + mid * 98.0 + (25 - mid) * 105.0 if mid < 25 else 160.0 + 25 * 98.0
    assert table["coarse_rise"][25] == pytest.approx(at_top)
    assert table["coarse_rise"][mid] == pytest.approx(160.0 + mid * 98.0)


def test_core_wrong_middle_code_fails():
    with pytest.raises(MeasureError):
        model.core_tables(core_edges(), MID + 1)
    with pytest.raises(MeasureError):
        model.core_tables(core_edges(), 0)


def test_core_selects_follow_the_schedule():
    text = model.core_selects(MID, 1.8)
    sources = {line.split()[1]: line for line in text.splitlines()}
    assert len(sources) == model.COARSE_CODES
    assert sources["sel3"].endswith(" 0 0")
    for name, at in (("sel0", 0.0), (f"sel{MID}", 8.5e-9), ("sel25", 18.5e-9)):
        values = [float(v) for v in sources[name].split("pwl(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        assert np.interp(at, times, levels) == pytest.approx(1.8)
        assert np.interp(at + 10e-9, times, levels) == pytest.approx(0.0 if name != "sel25" else 1.8)


@pytest.mark.parametrize("moved, fails", [(3.0, False), (-3.0, False), (5.0, True), (-5.0, True)])
def test_core_code0_must_agree_on_two_edges(moved, fails):
    edges = core_edges()
    couts = edges.edges[("v(cout)", False)].copy()
    couts[model.CORE_CODE0_EDGES - 1] += moved  # the last rising reference edge at code 0
    edges.edges[("v(cout)", False)] = couts
    if fails:
        with pytest.raises(MeasureError, match="not settled"):
            model.core_tables(edges, MID)
    else:
        assert model.core_tables(edges, MID)["coarse_rise"][0] == pytest.approx(220.0 + moved)


def test_core_output_before_its_input_fails():
    with pytest.raises(MeasureError):
        model.core_tables(core_edges(CORE | {"replica": -40.0}), MID)


def test_core_missing_vector_fails():
    edges = core_edges()
    del edges.edges[("v(xcoarse.s20)", False)]
    with pytest.raises(MeasureError):
        model.core_tables(edges, MID)


# fine deck

def fine_edges(core, delays_rise, delays_fall, lose_code=None, codes=model.FINE_ALL):
    """One fine deck's cout and fout edges for known fine delays (indexed by code) over the deck's
    codes; lose_code drops that code's output."""
    edges = FakeEdges()
    entries = model.fine_entry_times(core, model.FINE_LEAD_PERIODS + model.FINE_PERIODS * len(codes) + 2)
    ck = [t - core["coarse_rise"][0] for t in entries]
    edges.add("v(ck)", True, ck)
    edges.add("v(cout)", False, entries)
    edges.add("v(cout)", True, [t + PERIOD / 2 for t in entries])
    _, edge_of, _ = model.fine_schedule(core, 1.8, codes)
    code_of = {}
    for index, edge in enumerate(edge_of):
        first = edge - 1 - model.FINE_READ_AFTER
        for n in range(first, first + model.FINE_PERIODS):
            code_of[n] = codes[index]
    for wave, delays, shift in ((False, delays_rise, 0.0), (True, delays_fall, PERIOD / 2)):
        outs = [t + shift + delays[code_of.get(n, codes[0])] for n, t in enumerate(entries, 1)
                if code_of.get(n, codes[0]) != lose_code]
        edges.add("v(fout)", wave, outs)
    return edges


def test_fine_known_delays():
    core = model.core_tables(core_edges(), MID)
    rise = [1267.0 + 10.4 * code for code in range(model.FINE_CODES)]
    fall = [1271.0 + 10.2 * code for code in range(model.FINE_CODES)]
    _, edge_of, _ = model.fine_schedule(core, 1.8)
    table = model.fine_tables(fine_edges(core, rise, fall), core, edge_of)
    assert table["fine_rise"] == pytest.approx(rise)
    assert table["fine_fall"] == pytest.approx(fall)


def test_fine_steps_twice_as_large():
    core = model.core_tables(core_edges(), MID)
    rise = [1267.0 + 20.8 * code for code in range(model.FINE_CODES)]
    _, edge_of, _ = model.fine_schedule(core, 1.8)
    table = model.fine_tables(fine_edges(core, rise, rise), core, edge_of)
    assert np.diff(table["fine_rise"]) == pytest.approx(20.8)


def test_fine_lost_edge_fails():
    core = model.core_tables(core_edges(), MID)
    rise = [1267.0 + 10.4 * code for code in range(model.FINE_CODES)]
    _, edge_of, _ = model.fine_schedule(core, 1.8)
    with pytest.raises(MeasureError):
        model.fine_tables(fine_edges(core, rise, rise, lose_code=7), core, edge_of)


def test_fine_schedule_spells_every_code():
    core = model.core_tables(core_edges(), MID)
    text, edge_of, stop = model.fine_schedule(core, 1.8)
    assert len(text.splitlines()) == 11
    lead = model.FINE_LEAD_PERIODS + model.FINE_READ_AFTER + 2
    assert edge_of[0] == lead and edge_of[-1] == lead + model.FINE_PERIODS * (model.FINE_CODES - 1)
    assert stop > model.fine_entry_times(core, edge_of[-1])[-1]


def test_fine_part_known_delays():
    core = model.core_tables(core_edges(), MID)
    rise = [1267.0 + 10.4 * code for code in range(model.FINE_CODES)]
    fall = [1271.0 + 10.2 * code for code in range(model.FINE_CODES)]
    codes = range(9, model.FINE_CODES)
    _, edge_of, _ = model.fine_schedule(core, 1.8, codes)
    table = model.fine_tables(fine_edges(core, rise, fall, codes=codes), core, edge_of, codes)
    assert table["fine_rise"] == pytest.approx(rise[9:])
    assert table["fine_fall"] == pytest.approx(fall[9:])


def test_fine_part_starts_at_its_first_code():
    core = model.core_tables(core_edges(), MID)
    text, edge_of, _ = model.fine_schedule(core, 1.8, range(9, model.FINE_CODES))
    assert len(edge_of) == model.FINE_CODES - 9
    # code 9 is b = 4, c = 1: swa1 and swb5 start high, every other select low
    starts = {line.split()[0][1:]: float(line.split("pwl(")[1].split()[1].rstrip(")")) for line in text.splitlines()}
    assert {name for name, level in starts.items() if level > 0.9} == {"swa1", "swb5"}


def test_fine_schedule_rejects_codes():
    core = model.core_tables(core_edges(), MID)
    for codes in ([], [3, 5], [18, 19], [10, 9]):
        with pytest.raises(MeasureError):
            model.fine_schedule(core, 1.8, codes)


def fine_part(codes, rise_shift=0.0, fall_shift=0.0):
    return list(codes), {"fine_rise": [100.0 + 20.0 * code + rise_shift for code in codes],
                         "fine_fall": [90.0 + 18.0 * code + fall_shift for code in codes]}


def test_join_fine_takes_the_first_reading_and_reports_the_overlap():
    table, overlap = model.join_fine([fine_part(range(10)), fine_part(range(9, 19), 0.3, -0.2)])
    assert table["fine_rise"] == pytest.approx([100.0 + 20.0 * code for code in range(10)]
                                               + [100.0 + 20.0 * code + 0.3 for code in range(10, 19)])
    assert table["fine_fall"] == pytest.approx([90.0 + 18.0 * code for code in range(10)]
                                               + [90.0 + 18.0 * code - 0.2 for code in range(10, 19)])
    assert overlap["fine_overlap_rise"] == pytest.approx(0.3)
    assert overlap["fine_overlap_fall"] == pytest.approx(-0.2)
    _, overlap = model.join_fine([fine_part(range(10), 0.3, -0.2), fine_part(range(9, 19))])
    assert overlap["fine_overlap_rise"] == pytest.approx(-0.3)


def test_join_fine_missing_or_swapped_parts_fail():
    for parts in ([fine_part(range(9)), fine_part(range(10, 19))],
                  [fine_part(range(9, 19)), fine_part(range(10))],
                  [fine_part(range(10))]):
        with pytest.raises(MeasureError):
            model.join_fine(parts)


# detector deck

def sweep(offset, start, step, count, upward=True):
    skews = [start + (k if upward else -k) * step for k in range(count)]
    return [(skew, int(skew < offset)) for skew in skews]


def test_detector_known_offset():
    up = sweep(-0.9, -10.0, 1.0, 21)
    down = sweep(-0.9, 9.5, 1.0, 21, upward=False)
    figures = model.detector_figures(up, down)
    assert figures["bbpd_offset"] == pytest.approx(-0.75)
    assert figures["bbpd_window"] == pytest.approx(0.5)


def test_detector_offset_sign():
    figures = model.detector_figures(sweep(3.2, -10.0, 1.0, 21), sweep(3.2, 9.5, 1.0, 21, upward=False))
    assert figures["bbpd_offset"] == pytest.approx(3.25)


def test_detector_hysteresis_either_way():
    # upward turns late at 1.5 ps, downward at -1.5 ps, and the other way round
    up = [(skew, int(skew < 1.5)) for skew in np.arange(-10.0, 10.5, 1.0)]
    down = [(skew, int(skew < -1.5)) for skew in np.arange(9.5, -10.0, -1.0)]
    one = model.detector_figures(up, down)
    up = [(skew, int(skew < -1.5)) for skew in np.arange(-10.0, 10.5, 1.0)]
    down = [(skew, int(skew < 1.5)) for skew in np.arange(9.5, -10.0, -1.0)]
    other = model.detector_figures(up, down)
    assert one["bbpd_window"] == pytest.approx(2.5)
    assert other["bbpd_window"] == pytest.approx(1.5)
    assert one["bbpd_offset"] == pytest.approx(-0.25)
    assert other["bbpd_offset"] == pytest.approx(-0.25)


def test_detector_sweep_without_one_turn_fails():
    with pytest.raises(MeasureError):
        model.detector_figures(sweep(20.0, -10.0, 1.0, 21), sweep(-0.9, 9.5, 1.0, 21, upward=False))
    noisy = sweep(-0.9, -10.0, 1.0, 21)
    noisy[3] = (noisy[3][0], 0)
    with pytest.raises(MeasureError):
        model.detector_figures(noisy, sweep(-0.9, 9.5, 1.0, 21, upward=False))


def test_detector_turning_once_the_same_way_is_stuck():
    # both sweeps leave the power-up decision once: late to early here, early to late below
    up = [(skew, 1 - decision) for skew, decision in sweep(-0.9, -10.0, 1.0, 21)]
    figures = model.detector_figures(up, sweep(-0.9, 9.5, 1.0, 21, upward=False))
    assert figures["bbpd_sense"] == 0 and figures["bbpd_stuck"] == 1
    down = [(skew, 1 - decision) for skew, decision in sweep(3.9, 9.5, 1.0, 21, upward=False)]
    figures = model.detector_figures(sweep(3.9, -10.0, 1.0, 21), down)
    assert figures["bbpd_sense"] == 0 and figures["bbpd_stuck"] == 0
    assert figures["bbpd_offset"] == 0.0 and figures["bbpd_window"] == 0.0


def test_detector_sense():
    assert model.detector_figures(sweep(-0.9, -10.0, 1.0, 21), sweep(-0.9, 9.5, 1.0, 21, upward=False))["bbpd_sense"] == 1
    # crossed arms: both sweeps inverted, same turn
    up = [(skew, 1 - decision) for skew, decision in sweep(2.1, -10.0, 1.0, 21)]
    down = [(skew, 1 - decision) for skew, decision in sweep(2.1, 9.5, 1.0, 21, upward=False)]
    figures = model.detector_figures(up, down)
    assert figures["bbpd_sense"] == -1
    assert figures["bbpd_offset"] == pytest.approx(2.25)
    assert figures["bbpd_window"] == pytest.approx(0.5)


def test_detector_stuck():
    late = [(skew, 0) for skew, _ in sweep(-0.9, -10.0, 1.0, 21)]
    early = [(skew, 1) for skew, _ in sweep(-0.9, 9.5, 1.0, 21, upward=False)]
    figures = model.detector_figures(late, [(skew, 0) for skew, _ in early])
    assert figures["bbpd_sense"] == 0 and figures["bbpd_stuck"] == 0
    figures = model.detector_figures([(skew, 1) for skew, _ in late], early)
    assert figures["bbpd_sense"] == 0 and figures["bbpd_stuck"] == 1
    assert model.detector_figures(sweep(-0.9, -10.0, 1.0, 21),
                                  sweep(-0.9, 9.5, 1.0, 21, upward=False))["bbpd_stuck"] == -1


def test_detector_stuck_on_opposite_decisions_fails():
    late = [(skew, 0) for skew, _ in sweep(-0.9, -10.0, 1.0, 21)]
    early = [(skew, 1) for skew, _ in sweep(-0.9, 9.5, 1.0, 21, upward=False)]
    for up, down in ((late, early), ([(s, 1) for s, _ in late], [(s, 0) for s, _ in early])):
        with pytest.raises(MeasureError):
            model.detector_figures(up, down)
    with pytest.raises(MeasureError):
        model.detector_figures(late[:3], [(skew, 0) for skew, _ in early[:3]])


def test_detector_turning_the_same_way_twice_fails():
    down = [(skew, 1 - decision) for skew, decision in sweep(-0.9, 9.5, 1.0, 21, upward=False)]
    down[2] = (down[2][0], 0)
    with pytest.raises(MeasureError):
        model.detector_figures(sweep(-0.9, -10.0, 1.0, 21), down)


# files

def sample_table():
    table = {name: 100.0 + index for index, name in enumerate(model.TABLE_SCALARS)}
    table.update({name: [10.0 * i for i in range(count)] for name, count in model.TABLE_ARRAYS.items()})
    return table


def test_table_file_round_trip(tmp_path):
    model.write_tables(tmp_path / "t.txt", sample_table(), "tt")
    text = (tmp_path / "t.txt").read_text()
    assert text.startswith("# generated by bench/model.py")
    back = model.read_tables(tmp_path / "t.txt")
    assert back["coarse_rise"][25] == pytest.approx(250.0)
    assert back["bbpd_offset"] == pytest.approx(sample_table()["bbpd_offset"])


@pytest.mark.parametrize("change", ["drop", "garble", "repeat", "comment", "index"])
def test_table_file_damaged(tmp_path, change):
    model.write_tables(tmp_path / "t.txt", sample_table(), "tt")
    lines = (tmp_path / "t.txt").read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("fine_rise 7 ")]
    elif change == "garble":
        lines = [line.replace("rx_rise 100.0000", "rx_rise 1x0") for line in lines]
    elif change == "repeat":
        lines.append("coarse_fall 3 12.0")
    elif change == "comment":
        lines = lines[1:]
    else:
        lines.append("fine_rise 19 1.0")
    (tmp_path / "t.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_tables(tmp_path / "t.txt")


def test_wrdata_garbled(tmp_path):
    (tmp_path / "a.txt").write_text("time v(a)\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        model.read_columns(tmp_path / "a.txt")
    with pytest.raises(MeasureError):
        model.read_columns(tmp_path / "missing.txt")


# agreement

def records_and_edges(errors, start=0, period=PERIOD):
    """Records logged 4.3 periods into each cycle and pad edges with the given error at edge 7."""
    records, refs, pads = [], [], []
    for cycle, error in enumerate(errors, start):
        base = cycle * 8 * period
        records.append({"cycle": cycle, "time": (base + 4.3 * period) * 1e-12, "coarse": 4, "fine": 8, "locked": 0})
        for edge in range(8):
            refs.append(base + edge * period)
            pads.append(base + edge * period + (error if edge == 7 else 0.0))
    return records, np.array(refs), np.array(pads)


def test_cycle_errors_known_answer_and_sign():
    records, refs, pads = records_and_edges([30.0, -12.0, 0.0])
    errors = model.cycle_errors(records, refs, pads, PERIOD)
    assert errors == pytest.approx({0: 30.0, 1: -12.0, 2: 0.0})
    records, refs, pads = records_and_edges([60.0, -24.0, 0.0])
    assert model.cycle_errors(records, refs, pads, PERIOD)[0] == pytest.approx(60.0)


def test_cycle_errors_skip_cycles_without_edges():
    records, refs, pads = records_and_edges([30.0, -12.0])
    errors = model.cycle_errors(records, refs[:10], pads, PERIOD)
    assert 0 in errors and 1 not in errors


PAIR = ((4, 3), (4, 4))


def trace(step=40.0, fine=10.0, first=4):
    """Records and per-cycle errors of a loop preset at cycle 2: its codes (4, 8) are in force from
    cycle `first`, `step` late, and it moves one fine code down every second cycle until balanced,
    reaching code 4, one of PAIR, in cycle 12 with the defaults. The settled cycles, whose codes
    held in the cycle before, are the odd ones from 5."""
    records, errors, error, code = [], {}, step, 8
    for cycle in range(30):
        preset = cycle >= first
        records.append({"cycle": cycle, "time": 0.0, "action": "-", "coarse": 4 if preset else 0,
                        "fine": code if preset else 9, "locked": 0})
        errors[cycle] = error if preset else 400.0
        if preset and (cycle - first) % 2 == 1 and error > 0:
            error -= fine
            code -= 1
    return records, errors


def test_model_error_identical_is_zero():
    records, errors = trace()
    figures = model.model_error(2, records, (4, 8), errors, dict(errors), PAIR)
    assert figures["model_error_pct"] == 0.0
    assert figures["step_ps"] == pytest.approx(40.0)
    assert (figures["first_cycle"], figures["last_cycle"]) == (5, 13)


def test_model_error_lag_of_a_stay_is_caught():
    # a model pad two cycles behind its codes reads the previous code's error in every settled cycle
    records, errors = trace()
    shifted = {cycle: errors[cycle - 2] if cycle > 5 else errors[cycle] for cycle in errors}
    figures = model.model_error(2, records, (4, 8), errors, shifted, PAIR)
    assert figures["model_error_pct"] == pytest.approx(25.0)
    assert figures["model_error_pct"] > model.AGREEMENT_LIMIT_PCT


def test_model_error_worst_in_either_direction():
    records, errors = trace()
    late = dict(errors)
    late[9] += 6.0
    late[13] -= 2.0
    early = dict(errors)
    early[9] -= 2.0
    early[13] += 6.0
    assert model.model_error(2, records, (4, 8), errors, late, PAIR)["worst_cycle"] == 9
    assert model.model_error(2, records, (4, 8), errors, early, PAIR)["worst_cycle"] == 13
    assert model.model_error(2, records, (4, 8), errors, late, PAIR)["model_error_pct"] == pytest.approx(15.0)


def test_model_error_stops_at_the_pair():
    # a difference after the first settled cycle at the pair, or in a cycle whose codes changed, is not compared
    records, errors = trace()
    other = dict(errors)
    other[14] += 30.0
    other[8] += 30.0
    assert model.model_error(2, records, (4, 8), errors, other, PAIR)["model_error_pct"] == 0.0
    # a pair one code higher settles in cycle 11, where 10 ps remain: the step is 30 ps
    figures = model.model_error(2, records, (4, 8), errors, dict(errors), ((4, 4), (4, 5)))
    assert (figures["last_cycle"], figures["step_ps"]) == (11, pytest.approx(30.0))


def test_settled_cycles():
    records, _ = trace()
    assert model.settled_cycles(records) == {1, 2, 3} | set(range(5, 14, 2)) | set(range(13, 30))


def test_model_error_missing_cycle_or_step_fails():
    records, errors = trace()
    partial = {cycle: value for cycle, value in errors.items() if cycle != 9}
    with pytest.raises(MeasureError):
        model.model_error(2, records, (4, 8), errors, partial, PAIR)
    with pytest.raises(MeasureError):
        model.model_error(2, records, (4, 8), partial, errors, PAIR)
    with pytest.raises(MeasureError):
        model.model_error(2, records, (7, 7), errors, errors, PAIR)
    with pytest.raises(MeasureError, match="never settles at the lock pair"):
        model.model_error(2, records, (4, 8), errors, errors, ((2, 3), (2, 4)))
    flat, flat_errors = trace(step=0.5, fine=0.5)
    with pytest.raises(MeasureError):
        model.model_error(2, flat, (4, 8), flat_errors, flat_errors, ((4, 7), (4, 8)))


def test_fine_move_and_carries():
    assert model.fine_move((4, 8), True) == (4, 9) and model.fine_move((4, 8), False) == (4, 7)
    assert model.fine_move((4, 15), True) == (5, 6)
    assert model.fine_move((4, 3), False) == (3, 12)


def log(text):
    """Records from lines of cycle, action, coarse, fine, locked."""
    records = []
    for line in text.strip().splitlines():
        cycle, action, coarse, fine, locked = line.split()
        records.append({"cycle": int(cycle), "time": 0.0, "action": action, "coarse": int(coarse),
                        "fine": int(fine), "locked": int(locked)})
    return records


def test_lock_pair_from_the_last_decision():
    early_last = log("5 D 4 8 0\n6 - 4 7 0\n7 U 4 7 0\n8 - 4 8 0\n9 D 4 8 0\n10 U 4 7 0\n11 - 4 7 1")
    assert model.lock_pair(early_last) == ((4, 7), (4, 8))
    late_last = log("5 U 4 7 0\n6 D 4 8 0\n7 U 4 7 0\n8 D 4 8 0\n9 - 4 8 1")
    assert model.lock_pair(late_last) == ((4, 7), (4, 8))
    # late at fine 3: the pair straddles the carry
    carry = log("5 U 3 12 0\n6 D 4 3 0\n7 U 3 12 0\n8 D 4 3 0\n9 - 4 3 1")
    assert model.lock_pair(carry) == ((3, 12), (4, 3))
    # D D U U around 2, 4: frozen at the middle code after the turn at 2, 3, not 2, 4 and 2, 5
    paired = log("5 D 2 5 0\n6 D 2 4 0\n7 U 2 3 0\n8 U 2 4 0\n9 - 2 4 1")
    assert model.lock_pair(paired) == ((2, 3), (2, 4))
    # U U D D around 2, 4 from below
    assert model.lock_pair(log("5 U 2 3 0\n6 U 2 4 0\n7 D 2 5 0\n8 D 2 4 0\n9 - 2 4 1")) == ((2, 4), (2, 5))
    with pytest.raises(MeasureError, match="not a fine step away"):
        model.lock_pair(log("5 U 2 2 0\n6 U 2 4 0\n7 - 2 4 1"))
    with pytest.raises(MeasureError, match="no move to it"):
        model.lock_pair(log("5 U 2 4 0\n6 - 2 4 1"))
    assert model.lock_pair(log("5 U 4 7 0\n6 D 4 8 0")) is None
    # a lock before `after` is not this run's
    assert model.lock_pair(late_last, after=9) is None
    with pytest.raises(MeasureError):
        model.lock_pair(log("5 - 4 7 0\n6 - 4 7 1"))


def bang_bang(step, start=70.0, preset_code=(4, 8), cycles=60, period=PERIOD):
    """A synthetic loop: codes from preset_code in force from cycle 4, the counter acting every
    third cycle on the sign of the error, which moves by `step` ps a fine code, and locking on
    three alternating decisions. Returns records, reference and pad edges with every edge of a
    cycle at its code's error."""
    records, refs, pads = [], [], []
    code, decisions, locked, offset = tuple(preset_code), [], False, 0
    for cycle in range(cycles):
        here = code if cycle >= 4 else (0, 3)
        error = start + step * offset if cycle >= 4 else 400.0
        base = cycle * 8 * period
        action = "-"
        if cycle >= 4 and not locked and (cycle - 4) % 3 == 2:
            action = "U" if error < 0 else "D"
            decisions.append(action)
        records.append({"cycle": cycle, "time": (base + 4.3 * period) * 1e-12, "action": action,
                        "coarse": here[0], "fine": here[1], "locked": int(locked)})
        for edge in range(8):
            refs.append(base + edge * period)
            pads.append(base + edge * period + error)
        if action != "-":
            if len(decisions) >= 3 and decisions[-1] != decisions[-2] != decisions[-3]:
                locked = True
            else:
                code = model.fine_move(code, action == "U")
                offset += 1 if action == "U" else -1
    return records, np.array(refs), np.array(pads)


def compared(transistor_step, model_step, start=70.0):
    records, refs, pads = bang_bang(transistor_step, start)
    model_records, model_refs, model_pads = bang_bang(model_step, start)
    return model.compare_runs(2, records, (4, 8), model.cycle_errors(records, refs, pads, PERIOD), model_records,
                              model.cycle_errors(model_records, model_refs, model_pads, PERIOD))


def test_compare_runs_right_step_passes():
    figures = compared(15.0, 15.0)
    assert figures["model_error_pct"] == 0.0 and figures["mismatch"] is None
    assert figures["pair"] == figures["model_pair"] == ((4, 3), (4, 4))
    # 70 ps late: four codes down to 10 ps, where the pair is first reached
    assert figures["step_ps"] == pytest.approx(60.0)
    # a step 10% long stays within the row, at the same pair
    figures = compared(15.0, 16.5)
    assert figures["mismatch"] is None and figures["model_error_pct"] == pytest.approx(10.0)
    assert figures["model_error_pct"] < model.AGREEMENT_LIMIT_PCT


def test_compare_runs_twice_the_step_fails():
    figures = compared(15.0, 30.0)
    assert figures["model_error_pct"] > model.AGREEMENT_LIMIT_PCT
    assert figures["model_pair"] != figures["pair"] and "froze at 4 5 and 4 6" in figures["mismatch"]
    assert figures["model_error_pct"] == model.PAIR_MISMATCH_PCT
    # and the other way about
    assert compared(30.0, 15.0)["model_error_pct"] > model.AGREEMENT_LIMIT_PCT


def test_compare_runs_from_below_and_wrong_sign():
    figures = compared(15.0, 15.0, start=-70.0)
    assert figures["model_error_pct"] == 0.0 and figures["step_ps"] == pytest.approx(-60.0)
    # a model whose delay falls as the code rises runs away and never locks
    figures = compared(15.0, -15.0)
    assert figures["model_pair"] is None and figures["mismatch"] == "the model did not lock"
    assert figures["model_error_pct"] >= model.PAIR_MISMATCH_PCT


def test_compare_runs_without_a_transistor_lock_fails():
    records, refs, pads = bang_bang(15.0, cycles=15)
    errors = model.cycle_errors(records, refs, pads, PERIOD)
    with pytest.raises(MeasureError, match="no lock"):
        model.compare_runs(2, records, (4, 8), errors, records, errors)


def test_code_gaps_sign_carry_and_missing_cycle():
    records, _ = trace()
    shifted = [dict(record) for record in records]
    shifted[6]["fine"] += 2
    shifted[9]["coarse"], shifted[9]["fine"] = 3, 15
    apart = model.code_gaps(records, shifted, 4, 12)
    assert apart == [(6, (4, 7), (4, 9), 2), (9, (4, 6), (3, 15), -1)]
    assert model.code_gaps(shifted, records, 4, 12)[0][3] == -2
    assert model.code_gaps(records, records, 4, 12) == []
    with pytest.raises(MeasureError):
        model.code_gaps(records, shifted[:10], 4, 12)


@pytest.mark.parametrize("text", ["preset 2\n1 100 0 - 0 9\n", "1 100 0 - 0 9 0\n", "preset 2\n1 100 0 X 0 9 0\n"])
def test_log_garbled(tmp_path, text):
    (tmp_path / "decisions.txt").write_text(text)
    with pytest.raises(MeasureError):
        model.read_log(tmp_path / "decisions.txt")


def test_edges_garbled(tmp_path):
    (tmp_path / "edges.txt").write_text("ref 625.0\npad x\n")
    with pytest.raises(MeasureError):
        model.read_model_edges(tmp_path / "edges.txt")


# the model itself, in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def replay(folder, tables, preset_code, cycles=50, preset=2):
    folder.mkdir(parents=True, exist_ok=True)
    model.compile_model(folder, preset_code)
    model.run_model(folder, tables, PERIOD, cycles, preset, log=True)
    preset_cycle, records = model.read_log(folder / "decisions.txt")
    errors = model.cycle_errors(records, *model.read_model_edges(folder / "edges.txt"), PERIOD)
    return preset_cycle, records, errors


def scaled_fine_steps(source, target, factor):
    """A copy of a table file with every fine step around code 3 scaled by factor."""
    lines = []
    rise = {int(line.split()[1]): float(line.split()[2]) for line in source.read_text().splitlines()
            if line.startswith("fine_rise ")}
    fall = {int(line.split()[1]): float(line.split()[2]) for line in source.read_text().splitlines()
            if line.startswith("fine_fall ")}
    for line in source.read_text().splitlines():
        words = line.split()
        if words[0] in ("fine_rise", "fine_fall"):
            base = (rise if words[0] == "fine_rise" else fall)[3]
            words[2] = f"{base + factor * (float(words[2]) - base):.4f}"
        lines.append(" ".join(words))
    target.write_text("\n".join(lines) + "\n")


# the carry preset at tt on the committed tables, from which the model locks within 60 cycles
CARRY_TT = (6, 13)


@needs_icarus
def test_model_against_itself_and_scaled_table(tmp_path):
    if not TABLES_TT.is_file():
        pytest.fail("tests/cases/tables_tt.txt is missing: run make tables")
    preset, records, reference = replay(tmp_path / "reference", TABLES_TT, CARRY_TT, cycles=60)
    _, same_records, same = replay(tmp_path / "same", TABLES_TT, CARRY_TT, cycles=60)
    figures = model.compare_runs(preset, records, CARRY_TT, reference, same_records, same)
    assert figures["model_error_pct"] == 0.0 and figures["mismatch"] is None
    scaled_fine_steps(TABLES_TT, tmp_path / "scaled.txt", 2.0)
    _, scaled_records, scaled = replay(tmp_path / "scaled", tmp_path / "scaled.txt", CARRY_TT, cycles=60)
    figures = model.compare_runs(preset, records, CARRY_TT, reference, scaled_records, scaled)
    assert figures["model_error_pct"] > model.AGREEMENT_LIMIT_PCT


@needs_icarus
def test_model_refuses_incomplete_table(tmp_path):
    if not TABLES_TT.is_file():
        pytest.fail("tests/cases/tables_tt.txt is missing: run make tables")
    lines = [line for line in TABLES_TT.read_text().splitlines() if not line.startswith("bbpd_window")]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    model.compile_model(tmp_path)
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, tmp_path / "short.txt", PERIOD, 20)


@needs_icarus
def test_model_counts_assertion_failures(tmp_path):
    # a copy of the logic that locks after any three decisions must trip the lock assertion
    if not TABLES_TT.is_file():
        pytest.fail("tests/cases/tables_tt.txt is missing: run make tables")
    rule = ("(decision_count >= 2'd2 && early_q != last_up && last_up != before_up)\n"
            "                || (decision_count == 2'd3 && early_q == last_up && last_up != before_up\n"
            "                    && before_up == third_up)")
    text = (ROOT / "rtl" / "lenvern_logic.sv").read_text()
    assert rule in text, "the lock rule of rtl/lenvern_logic.sv moved; update this test"
    copy = tmp_path / "logic.sv"
    copy.write_text(text.replace(rule, "decision_count >= 2'd2"))
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv")) + [str(copy)]
    done = subprocess.run(["iverilog", "-g2012", "-s", "lenvern_model_run", "-Plenvern_model_run.PRESET_COARSE=4",
                           "-Plenvern_model_run.PRESET_FINE=8", "-o", str(tmp_path / "model.vvp"), *sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    with pytest.raises(MeasureError, match="locked rose after decisions"):
        model.run_model(tmp_path, TABLES_TT, PERIOD, 40, 2)


def test_covered_records_drop_the_unfinished_cycle():
    records = [{"cycle": cycle, "time": (cycle * 10000 + 6500) * 1e-12} for cycle in range(3, 8)]
    # cycle 7 is logged at 76.5 ns; its reference edge 7 and pad edge need 4.4 ns more
    kept = model.covered_records(records, 80000.0, 1250.0)
    assert [record["cycle"] for record in kept] == [3, 4, 5, 6]
    kept = model.covered_records(records, 81000.0, 1250.0)
    assert [record["cycle"] for record in kept] == [3, 4, 5, 6, 7]
    with pytest.raises(MeasureError):
        model.covered_records(records, 35000.0, 1250.0)


# assembled core

def square(time, rise_at, fall_delay=0.0, period=1250.0):
    """Clock rising at rise_at + k period and falling half a period later plus fall_delay, 20 ps edges, ps."""
    phase_rise = np.mod(time - rise_at, period)
    phase_fall = np.mod(time - rise_at - period / 2 - fall_delay, period)
    high = np.where(phase_fall < phase_rise, 0.0, 1.0)
    return 1.8 * high


def dll_columns(delays, fall_extra=0.0):
    """A synthetic assembled-core run at 1 ps: ref at 1250 ps phase, each node its delay later."""
    time = np.arange(0.0, (model.DLL_SETTLE_PERIODS + model.DLL_PERIODS + 5) * PERIOD, 1.0)
    ref = 1250.0
    ck = ref + delays["rx"]
    line = ck + delays["line"]
    columns = {"time": time * 1e-12, "v(ref_in)": square(time, ref), "v(xdll.ck)": square(time, ck),
               "v(xdll.line)": square(time, line, fall_extra),
               "v(dqs_pad)": square(time, line + delays["dqs"], fall_extra),
               "v(clk_wr)": square(time, line + delays["clk_wr"], fall_extra),
               "v(xdll.fb)": square(time, line + delays["replica"], fall_extra)}
    return columns


def dll_table():
    table = {f"{name}_{s}": value for s in ("rise", "fall")
             for name, value in (("rx", 140.0), ("finebuf", 117.0), ("dqs", 203.0), ("clk_wr", 199.0), ("replica", 344.0),
                                 ("mon_finebuf", 118.0), ("mon_replica", 341.0))}
    for s in ("rise", "fall"):
        table[f"coarse_{s}"] = [220.0 + 105.0 * k for k in range(model.COARSE_CODES)]
        table[f"fine_{s}"] = [1333.0 + 10.5 * k for k in range(model.FINE_CODES)]
    return table


def test_assembled_delays_known_answer():
    table = dll_table()
    # code 4, 6: the tables predict 640 + 1396 + 117 = 2153 ps from ck to line
    delays = {"rx": 143.0, "line": 2156.0, "dqs": 201.0, "clk_wr": 197.0, "replica": 340.0}
    found = model.assembled_delays(model.Edges(dll_columns(delays, fall_extra=4.0), 1.8), table, 4, 6)
    for name, value in delays.items():
        assert found[f"{name}_rise"] == pytest.approx(value, abs=0.05)
    # line and after fall 4 ps late
    assert found["line_fall"] == pytest.approx(delays["line"] + 4.0, abs=0.05)
    assert found["dqs_fall"] == pytest.approx(delays["dqs"], abs=0.05)
    assert found["rx_fall"] == pytest.approx(delays["rx"], abs=0.05)


def test_assembled_delays_missing_or_far_edges_fail():
    table = dll_table()
    delays = {"rx": 143.0, "line": 2156.0, "dqs": 201.0, "clk_wr": 197.0, "replica": 340.0}
    columns = dll_columns(delays)
    del columns["v(xdll.fb)"]
    with pytest.raises(MeasureError):
        model.assembled_delays(model.Edges(columns, 1.8), table, 4, 6)
    # a line half a period away from the prediction
    far = dict(delays, line=2156.0 + 625.0)
    with pytest.raises(MeasureError):
        model.assembled_delays(model.Edges(dll_columns(far), 1.8), table, 4, 6)
    short = {key: value[:8000] for key, value in dll_columns(delays).items()}
    with pytest.raises(MeasureError):
        model.assembled_delays(model.Edges(short, 1.8), table, 4, 6)


def test_anchor_moves_the_fixed_delays():
    table = dll_table()
    assembled = {f"{name}_{s}": value for s in ("rise", "fall")
                 for name, value in (("rx", 143.0), ("line", 2156.5), ("dqs", 201.0), ("clk_wr", 197.0), ("replica", 340.5))}
    new, shifts = model.anchor(table, assembled, 4, 6)
    # ck to line: 2156.5 against 640 + 1396 + 117 in the tables
    assert shifts["finebuf_rise"] == pytest.approx(2156.5 - 640.0 - 1396.0 - 117.0)
    assert new["finebuf_rise"] == pytest.approx(120.5)
    assert new["rx_rise"] == 143.0 and new["dqs_rise"] == 201.0 and new["replica_fall"] == 340.5
    assert new["mon_finebuf_rise"] == pytest.approx(118.0 + 3.5)
    assert new["mon_replica_rise"] == pytest.approx(341.0 - 3.5)
    # the line tables themselves are untouched
    assert new["coarse_rise"] == table["coarse_rise"] and new["fine_fall"] == table["fine_fall"]
    assert table["finebuf_rise"] == 117.0


def test_code_selects_one_hot_and_copy():
    text = model.code_selects(4, 6, 1.8)
    high = sorted(line.split()[1] for line in text.splitlines() if line.split()[-1] == "1.8")
    # fine code 6 crosses into B at position 2 and into A at position 2 (b = 0)
    assert high == ["mswa2", "mswb2", "sel4", "swa2", "swb2"]
    text = model.code_selects(11, 11, 1.89)
    high = sorted(line.split()[1] for line in text.splitlines() if line.split()[-1] == "1.89")
    assert high == ["mswa3", "mswb3", "sel11", "swa3", "swb3"]


def test_lock_code(tmp_path):
    for corner in ("tt", "ss", "ff"):
        coarse, fine = model.lock_code(corner)
        assert 0 <= coarse < model.COARSE_CODES and 0 <= fine < model.FINE_CODES
        assert set(model.rail_starts(corner)) == {"vcoarse0", "vline0", "vcopy0"}
    path = tmp_path / "codes.toml"
    path.write_text("[tt]\ncoarse = 6\nfine = 10\n")
    assert model.lock_code("tt", path) == (6, 10)
    for text in ("[tt]\ncoarse = 4\n", "[tt]\ncoarse = 4.0\nfine = 6\n", "[tt]\ncoarse = 30\nfine = 2\n",
                 "[tt]\ncoarse = 4\nfine = \"six\"\n", "[tt\ncoarse = 4\n", "[tt]\ncoarse = 4\nfine = 19\n",
                 "[tt]\ncoarse = 4\nfine = -1\n", "tt = 6\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            model.lock_code("tt", path)
    with pytest.raises(MeasureError):
        model.lock_code("nocorner")
    with pytest.raises(MeasureError):
        model.lock_code("tt", tmp_path / "absent.toml")


def test_rail_starts(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("[tt]\ncoarse = 6\nfine = 10\nvdd_coarse = 1.5463\nvdd_line = 1.5199\nvdd_copy = 1.656\n")
    assert model.rail_starts("tt", path) == {"vcoarse0": 1.5463, "vline0": 1.5199, "vcopy0": 1.656}
    for text in ("[tt]\nvdd_coarse = 1.5\nvdd_line = 1.5\n", "[tt]\nvdd_coarse = 1.5\nvdd_line = 1.5\nvdd_copy = 2\n",
                 "[tt]\nvdd_coarse = 1.5\nvdd_line = 15.2\nvdd_copy = 1.6\n", "[tt]\nvdd_coarse = \"low\"\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            model.rail_starts("tt", path)
    with pytest.raises(MeasureError):
        model.rail_starts("nocorner")


def rail_columns(drift_mv=None, rail="vdd_line"):
    """A dll deck's rails at fixed levels, one of them moving drift_mv across the window."""
    time = np.arange(0, (model.DLL_SETTLE_PERIODS + model.DLL_PERIODS + 3) * PERIOD, 1.0) * 1e-12
    start = (1 + model.DLL_SETTLE_PERIODS) * PERIOD
    columns = {"time": time}
    for name, level in (("vdd_coarse", 1.55), ("vdd_line", 1.52), ("vdd_copy", 1.66)):
        ramp = np.clip((time * 1e12 - start) / (model.DLL_PERIODS * PERIOD), 0, 1)
        columns[f"v(xdll.{name})"] = level + (drift_mv or 0.0) * 2e-3 * ramp * (name == rail)
    return columns


def test_rail_levels_known_answer_and_drift():
    levels = model.rail_levels(rail_columns())
    assert levels["vdd_line_v"] == pytest.approx(1.52)
    assert levels["vdd_coarse_v"] == pytest.approx(1.55)
    assert levels["vdd_copy_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    # a ramp of 2 d across the window puts its halves d apart
    low = 0.9 * model.RAIL_DRIFT_LIMIT_MV
    assert model.rail_levels(rail_columns(low))["vdd_line_drift_mv"] == pytest.approx(low, rel=0.01)
    assert model.rail_levels(rail_columns(-low, "vdd_coarse"))["vdd_coarse_drift_mv"] == pytest.approx(-low, rel=0.01)
    # the idle copy's rail may move; the loop's may not
    assert model.rail_levels(rail_columns(5.0, "vdd_copy"))["vdd_copy_drift_mv"] == pytest.approx(5.0, rel=0.01)
    for rail in ("vdd_line", "vdd_coarse"):
        for drift in (1.1 * model.RAIL_DRIFT_LIMIT_MV, -1.1 * model.RAIL_DRIFT_LIMIT_MV):
            with pytest.raises(MeasureError):
                model.rail_levels(rail_columns(drift, rail))


def test_rail_levels_missing_or_short_fails():
    columns = rail_columns()
    del columns["v(xdll.vdd_coarse)"]
    with pytest.raises(MeasureError):
        model.rail_levels(columns)
    columns = rail_columns()
    short = {name: values[: values.size // 2] for name, values in columns.items()}
    with pytest.raises(MeasureError):
        model.rail_levels(short)


# lock from reset: a run that does not lock prints the run's limit

def model_output(lock="233", fail="0", failures="0", locked="1", errors=()):
    lines = list(errors)
    lines.append(f"lock_cycles = {lock}" if lock else "lock_cycles = none within 2048 reference cycles")
    lines += [f"ref_cycles = {lock or 2048}", f"locked = {locked}", f"fail = {fail}", "codes = 7 8",
              "pad_error_ps = 2.500", f"assertion_failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_lock_verdict_clean_lock():
    cycles, figures, why = model.lock_verdict(0, model_output())
    assert (cycles, why) == (233, "")
    assert model.lock_lines(800, cycles, figures, why) == [
        "locked at 800 MHz at coarse 7, fine 8, pad error 2.5 ps", "lock_cycles_800 = 233"]


def test_lock_verdict_no_lock_gives_the_limit():
    cycles, figures, why = model.lock_verdict(0, model_output(lock=None, locked="0"))
    assert cycles == model.LOCK_LIMIT_CYCLES == 2048
    assert "no lock within 2048 reference cycles" in why
    said, figure = model.lock_lines(533, cycles, figures, why)
    assert figure == "lock_cycles_533 = 2048"
    assert said.startswith("no lock at 533 MHz: ") and "limit of 2048" in said


def test_lock_verdict_failed_assertion_gives_the_limit():
    # the capture_decode fault at ff: the search judged the top code with no turn, fail stayed low
    error = "ERROR: model/lenvern_model.sv:271: the search judged the top code with no turn and fail stayed low"
    cycles, _, why = model.lock_verdict(0, model_output(lock=None, locked="0", failures="1", errors=[error]))
    assert cycles == 2048
    assert "1 of the model's assertions failed" in why and "fail stayed low" in why


@pytest.mark.parametrize("change, said", [({"fail": "1"}, "fail = 1"),
                                          ({"failures": "2"}, "2 of the model's assertions failed")])
def test_lock_verdict_lock_beside_a_failure_gives_the_limit(change, said):
    cycles, _, why = model.lock_verdict(0, model_output(**change))
    assert cycles == 2048 and said in why


def test_lock_verdict_exit_status_or_error_line_gives_the_limit():
    assert model.lock_verdict(1, model_output())[0] == 2048
    assert "status 1" in model.lock_verdict(1, model_output())[2]
    cycles, _, why = model.lock_verdict(0, model_output(errors=["ERROR: codes changed 1 logic cycles after locked fell"]))
    assert cycles == 2048 and "codes changed" in why


def test_lock_verdict_follows_the_limit():
    assert model.lock_verdict(0, model_output(lock=None, locked="0"), limit=512)[0] == 512
    assert model.lock_verdict(0, model_output(lock="511"), limit=512)[0] == 511


@pytest.mark.parametrize("output", [
    "",
    "FATAL: lenvern_model: tables.txt leaves some table entries unset\n",
    model_output().replace("fail = 0\n", ""),
    model_output().replace("assertion_failures = 0", "assertion_failures = x"),
])
def test_lock_verdict_without_a_whole_report_fails(output):
    with pytest.raises(MeasureError):
        model.lock_verdict(1, output)


@needs_icarus
def test_lock_from_reset_below_the_range_gives_the_limit(tmp_path):
    # at 300 MHz the late half period after the first turn passes ten codes and fail rises
    if not TABLES_TT.is_file():
        pytest.fail("tests/cases/tables_tt.txt is missing: run make tables")
    model.compile_model(tmp_path)
    cycles, figures, why = model.lock_from_reset(tmp_path, TABLES_TT, 300)
    assert cycles == model.LOCK_LIMIT_CYCLES
    assert "fail = 1" in why and figures["locked"] == "0"
    cycles, _, why = model.lock_from_reset(tmp_path, TABLES_TT, 800)
    assert why == "" and 0 < cycles < 512
