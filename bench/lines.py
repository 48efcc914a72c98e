#!/usr/bin/env python3
"""Figures of the coarse and fine line benches: lines.py coarse|fine [FOLDER]."""

import os
import sys

import numpy as np

PERIOD = 1.25e-9
FINE_CODES = 19
LOOP_LOW, LOOP_HIGH = 3, 15
COARSE_CODES = 26
HIGH_MIN = 0.4
TOP_MHZ = [800, 1000, 1250, 1600]

# fine code to (b, c): code = 2b + 5c - 4, swa one-hot at c, swb one-hot at b + c
FINE_PATHS = [(2, 0), (0, 1), (3, 0), (1, 1), (4, 0), (2, 1), (0, 2), (3, 1), (1, 2), (4, 1),
              (2, 2), (0, 3), (3, 2), (1, 3), (4, 2), (2, 3), (0, 4), (3, 3), (1, 4)]

FINE_SELECTS = [f"v(swa{i})" for i in range(5)] + [f"v(swb{i})" for i in range(1, 7)]
COARSE_SELECTS = [f"v(sel{i})" for i in range(COARSE_CODES)]

# Code windows of bench/fine.sp in its order: (fine code, coarse code, reference edges that
# the window holds, index of the measured one). The first window starts from the operating
# point and takes its third edge; later ones take their first, since the edge that enters the
# fine cell just after a switch falls before the window. Code 8 comes again at coarse code 2
# for the coarse step, and the last window only holds the power.
FINE_SEQUENCE = [(0, 1), (4, 1), (2, 1), (9, 1), (7, 1), (5, 1), (3, 1), (1, 1), (14, 1), (12, 1),
                 (10, 1), (8, 1), (8, 2), (6, 1), (17, 1), (15, 1), (13, 1), (11, 1), (18, 1), (16, 1)]
FINE_WINDOWS = ([FINE_SEQUENCE[0] + (5, 2)] + [codes + (3, 0) for codes in FINE_SEQUENCE[1:]]
                + [(9, 1, 4, None)])

# Code windows of bench/coarse.sp: (coarse code, fine code, reference edges, measured one).
# The coarse code steps down from the top every two periods (code 13 holds five, for the
# power), and then the fine code steps up at coarse code 0 for the fine span. A coarse window
# takes its second edge, since the falling edge before the first ran at the previous code.
COARSE_WINDOWS = ([(COARSE_CODES - 1, LOOP_LOW, 3, 2)]
                  + [(code, LOOP_LOW, 5 if code == 13 else 2, 1) for code in range(COARSE_CODES - 2, 0, -1)]
                  + [(0, LOOP_LOW, 4, 1), (0, LOOP_HIGH, 3, 0)])

# select edges of one switch lie within this of each other; away from them selects sit on a rail
SWITCH_SPREAD = 50e-12
SWITCH_GUARD = 150e-12
CAUGHT = "measured edge still in the fine cell at the next switch"


class BenchError(Exception):
    pass


# wrdata files

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: too few rows")
    names = lines[0]
    if names[0] != "time":
        raise BenchError(f"{path}: no vector names in the first line")
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: value not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return {name: rows[:, i] for i, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise BenchError(f"{path}: no column {name}")
    return table[name]


# edges

def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, interpolated."""
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def paired_delay(tr, tt):
    """Delay from the last reference edge in tr to its edge in tt, both counted from the start.

    From an operating point the k-th target edge belongs to the k-th reference edge even
    when the delay exceeds a period. Every pair after the first must agree to 1 ps, which
    catches a lost or extra edge.
    """
    n = min(len(tr), len(tt))
    if n < 2:
        raise BenchError("fewer than two edge pairs")
    if len(tt) > len(tr):
        raise BenchError("more target edges than reference edges")
    delays = tt[:n] - tr[:n]
    if np.any(delays <= 0):
        raise BenchError("target edge before its reference edge")
    if n > 2 and np.ptp(delays[1:]) > 1e-12:
        raise BenchError("edge pairs disagree, an edge was lost or added")
    return delays[n - 1]


def exit_time(leave, out):
    """The fine cell's output edge (falling fout) that made the fb edge at out, or None."""
    before = leave[(leave < out) & (leave > out - PERIOD / 2)]
    return before[-1] if len(before) else None


def supply_level(table, path):
    vdd = None
    for name in ("v(rb)", "v(fb)"):
        top = np.max(column(table, name, path))
        vdd = top if vdd is None else max(vdd, top)
    if vdd < 1.0:
        raise BenchError(f"{path}: signals never reach a logic high")
    return vdd


# select decoding

def one_hot(table, names, path, vdd, where=None):
    """Index of the one select that is high; all must be settled rails (within where, a mask)."""
    high = []
    for i, name in enumerate(names):
        if name is None:
            continue
        v = column(table, name, path)
        if where is not None:
            v = v[where]
        if np.ptp(v) > 0.05 * vdd:
            span = "a code window" if where is not None else "the run"
            raise BenchError(f"{path}: {name} moves within {span}")
        if v[0] > 0.5 * vdd:
            high.append(i)
    if len(high) != 1:
        raise BenchError(f"{path}: {len(high)} of {', '.join(n for n in names if n)} high")
    return high[0]


def fine_code(table, path, vdd, where=None):
    c = one_hot(table, [f"v(swa{i})" for i in range(5)], path, vdd, where)
    p = one_hot(table, [None] + [f"v(swb{i})" for i in range(1, 7)], path, vdd, where)
    b = p - c
    code = 2 * b + 5 * c - 4
    if not (0 <= b <= 4 and 0 <= code < FINE_CODES):
        raise BenchError(f"{path}: crossings {c}, {p} are no code of the table")
    return code, b, c


def switch_times(table, names, path, vdd):
    """Mid-rail times at which the selects change, one per switch of the code."""
    edges = np.sort(np.concatenate([crossings(table["time"], column(table, name, path), vdd / 2, rising)
                                    for name in names for rising in (True, False)]))
    switches = []
    for group in np.split(edges, np.nonzero(np.diff(edges) > SWITCH_SPREAD)[0] + 1):
        if group.size:
            switches.append(float(np.mean(group)))
    return switches


def windows(table, names, path, vdd):
    """(start, end, settled-sample mask) of each code window, from one switch to the next."""
    t = table["time"]
    bounds = [t[0]] + switch_times(table, names, path, vdd) + [t[-1]]
    result = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (t > start + SWITCH_GUARD) & (t < end - SWITCH_GUARD)
        if start == t[0]:
            inside = (t >= start) & (t < end - SWITCH_GUARD)
        if not np.any(inside):
            raise BenchError(f"{path}: code window at {start * 1e9:.3f} ns is too short")
        result.append((start, end, inside))
    return result


def measure_windows(table, path, vdd, spans, plan, decode, fine_of):
    """Delay of the measured reference edge of each code window, with its checks.

    plan holds a (codes..., reference edges, measured index) entry for each window, decode(inside)
    gives the codes that a window holds and fine_of(codes) its fine code. Returns, for each
    window, its codes, the delay and the time at which the measured edge left the fine cell
    (None for a window without a measured edge), and the smallest time from such an exit to
    the next change of the fine code."""
    t = table["time"]
    level = vdd / 2
    ref = crossings(t, column(table, "v(rb)", path), level, True)
    out = crossings(t, column(table, "v(fb)", path), level, True)
    entry = crossings(t, column(table, "v(cin)", path), level, False)
    leave = crossings(t, column(table, "v(fout)", path), level, False)
    if len(spans) != len(plan):
        raise BenchError(f"{path}: {len(spans)} code windows, expected {len(plan)}")

    decoded = [decode(inside) for _, _, inside in spans]
    result = []
    margin = None
    previous = None
    for k, ((start, end, _), want) in enumerate(zip(spans, plan)):
        codes, count, measured = decoded[k], want[-2], want[-1]
        if codes != tuple(want[:-2]):
            raise BenchError(f"{path}: window {k} holds codes {codes}, expected {tuple(want[:-2])}")
        mine = ref[(ref >= start) & (ref < end)]
        if len(mine) != count:
            raise BenchError(f"{path}: window {k} holds {len(mine)} reference edges, expected {count}")
        if measured is None:
            result.append((codes, None, None))
            continue

        # A change of the fine code garbles the waves then in the fine cell, so the measured
        # edge must cross the cell between the fine switches around it, and an output edge
        # that left the cell after the next fine switch belongs to no code.
        fine_next = k + 1 < len(spans) and fine_of(decoded[k + 1]) != fine_of(codes)
        r = mine[measured]
        if k == 0:
            # no switch before it, so the edges pair up from the start
            first = ref[ref <= r]
            try:
                f = r + paired_delay(first, out[:len(first)])
            except BenchError as error:
                raise BenchError(f"{path}: window 0: {error}") from None
        else:
            near = out[np.abs(out - (r + previous)) < PERIOD / 2]
            if fine_next:
                left = np.array([exit_time(leave, x) or np.inf for x in near])
                if len(near) == 1 and not left[0] < end:
                    raise BenchError(f"{path}: window {k}: {CAUGHT}")
                near = near[left < end]
            if len(near) != 1:
                raise BenchError(f"{path}: window {k}: {len(near)} output edges within half a period "
                                 f"of {(r + previous) * 1e9:.3f} ns")
            f = near[0]
        d = previous = f - r

        came_out = exit_time(leave, f)
        if came_out is None:
            raise BenchError(f"{path}: window {k}: measured edge not seen leaving the fine cell")
        if k > 0 and fine_of(decoded[k - 1]) != fine_of(codes):
            # where the fine code changes, the coarse line delays by less than half a period
            went_in = entry[(entry > r) & (entry < r + PERIOD / 2)]
            if len(went_in) != 1:
                raise BenchError(f"{path}: window {k}: measured edge not seen entering the fine cell")
            if went_in[0] < start:
                raise BenchError(f"{path}: window {k}: measured edge entered the fine cell before its switch")
        if fine_next:
            if came_out > end:
                raise BenchError(f"{path}: window {k}: {CAUGHT}")
            margin = end - came_out if margin is None else min(margin, end - came_out)
        result.append((codes, d, came_out))
    return result, margin


# fine bench

def fine_figures(folder):
    path = os.path.join(folder, "fine.txt")
    table = read_table(path)
    vdd = supply_level(table, path)
    a1 = crossings(table["time"], column(table, "v(xf.a1)", path), vdd / 2, False)
    spans = windows(table, FINE_SELECTS + ["v(sel1)", "v(sel2)"], path, vdd)

    def decode(inside):
        code = fine_code(table, path, vdd, inside)[0]
        return code, one_hot(table, [None, "v(sel1)", "v(sel2)"], path, vdd, inside)

    measured, margin = measure_windows(table, path, vdd, spans, FINE_WINDOWS, decode, lambda codes: codes[0])
    delay = {}
    coarse2 = None
    td_a = None
    for (code, coarse), d, left in measured:
        if d is None:
            continue
        if coarse == 2:
            coarse2 = (code, d)
            continue
        delay[code] = d
        if FINE_PATHS[code] == (0, 1):
            # A stages 1 to 6 are all in this path; their nodes fall as fb rises
            start = a1[(a1 < left) & (a1 > left - PERIOD)]
            if len(start) != 1:
                raise BenchError(f"{path}: no A-chain edge before the output at code {code}")
            td_a = (left - start[0]) / 5
    if coarse2 is None or td_a is None or len(delay) != FINE_CODES:
        raise BenchError(f"{path}: windows do not cover every fine code, the coarse step and the A chain")

    d = np.array([delay[i] for i in range(FINE_CODES)])
    steps = np.diff(d)
    step = (d[LOOP_HIGH] - d[LOOP_LOW]) / (LOOP_HIGH - LOOP_LOW)
    mean_all = (d[-1] - d[0]) / (FINE_CODES - 1)
    coarse_step = coarse2[1] - delay[coarse2[0]]
    if step <= 0 or coarse_step <= 0:
        raise BenchError(f"{path}: fine step {step:.3g} s or coarse step {coarse_step:.3g} s not positive")

    # delay = K + b dt1 + c dt2 over the whole table
    bc = np.array(FINE_PATHS, dtype=float)
    fit = np.column_stack([np.ones(FINE_CODES), bc])
    (_, dt1, dt2), *_ = np.linalg.lstsq(fit, d, rcond=None)

    figures = {
        "step_ps": step * 1e12,
        "cover_steps": (d[LOOP_HIGH] - d[LOOP_LOW] - coarse_step) / step,
        "monotonic": int(np.all(steps > 0)),
        "dnl_steps": float(np.max(np.abs(steps / mean_all - 1))),
        "dt1_ratio": dt1 / td_a,
        "dt2_ratio": dt2 / td_a,
        "coarse_in_fine_steps": coarse_step / step,
        "coarse_step_ps": coarse_step * 1e12,
        "td_ps": td_a * 1e12,
        "span_loop_ps": (d[LOOP_HIGH] - d[LOOP_LOW]) * 1e12,
        "switch_margin_ps": margin * 1e12,
    }
    # delay table for the model, reference to finebuf output at coarse code 1
    figures.update({f"code{i}_ps": d[i] * 1e12 for i in range(FINE_CODES)})
    return figures


# coarse bench

def high_low(t, v, level, period):
    """High and low time of the last whole cycle at v, and its period."""
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    if len(rise) < 3:
        return None
    r0, r1 = rise[-2], rise[-1]
    between = fall[(fall > r0) & (fall < r1)]
    if len(between) != 1:
        return None
    high = between[0] - r0
    return high, r1 - r0 - high, r1 - r0


def coarse_figures(folder):
    path = os.path.join(folder, "coarse.txt")
    table = read_table(path)
    vdd = supply_level(table, path)
    t = table["time"]
    spans = windows(table, COARSE_SELECTS + FINE_SELECTS, path, vdd)

    # no edge may be at the entry gates when the coarse code changes
    rb = column(table, "v(rb)", path)
    coarse_switches = switch_times(table, COARSE_SELECTS, path, vdd)
    if np.any(np.interp(coarse_switches, t, rb) > vdd / 2):
        raise BenchError(f"{path}: coarse code changes while rb is high")

    def decode(inside):
        return one_hot(table, COARSE_SELECTS, path, vdd, inside), fine_code(table, path, vdd, inside)[0]

    measured, _ = measure_windows(table, path, vdd, spans, COARSE_WINDOWS, decode, lambda codes: codes[1])
    delay = {}
    span_high = None
    for (coarse, fine), d, _ in measured:
        if fine == LOOP_LOW:
            delay[coarse] = d
        else:
            span_high = d
    if len(delay) != COARSE_CODES or span_high is None:
        raise BenchError(f"{path}: windows do not cover every coarse code and the fine span")
    span = span_high - delay[0]

    d = np.array([delay[i] for i in range(COARSE_CODES)])
    top = d[-1] - d[0]
    if top <= 0 or span <= 0:
        raise BenchError(f"{folder}: coarse range {top:.3g} s or fine span {span:.3g} s not positive")

    runs = {}
    for mhz in TOP_MHZ:
        path = os.path.join(folder, f"coarse_mhz{mhz}.txt")
        table = read_table(path)
        vdd = supply_level(table, path)
        if one_hot(table, COARSE_SELECTS, path, vdd) != COARSE_CODES - 1:
            raise BenchError(f"{path}: not the top coarse code")
        if fine_code(table, path, vdd)[0] != LOOP_HIGH:
            raise BenchError(f"{path}: not fine code {LOOP_HIGH}")
        period = 1e-6 / mhz
        ref = high_low(table["time"], column(table, "v(rb)", path), vdd / 2, period)
        if ref is None or abs(ref[2] - period) > 0.01 * period:
            raise BenchError(f"{path}: reference is not at {mhz:g} MHz")
        runs[mhz] = high_low(table["time"], column(table, "v(fb)", path), vdd / 2, period)

    # highest frequency below which every tested one passes
    lock_high = 0.0
    for mhz in TOP_MHZ:
        out = runs[mhz]
        period = 1e-6 / mhz
        ok = (out is not None and abs(out[2] - period) < 0.01 * period
              and min(out[0], out[1]) >= HIGH_MIN * period)
        if not ok:
            break
        lock_high = mhz
    out = runs[800]
    if out is None:
        raise BenchError(f"{folder}: no whole cycle at the output at 800 MHz")

    figures = {
        "td_ps": top / (COARSE_CODES - 1) * 1e12,
        "range_ns": top * 1e9,
        "span_ns": span * 1e9,
        "lock_low_mhz": 1e3 / ((top + span) * 1e9),
        "lock_high_mhz": lock_high,
        "duty_top_pct": 100 * out[0] / out[2],
        "dnl_max_steps": float(np.max(np.abs(np.diff(d) / (top / (COARSE_CODES - 1)) - 1))),
    }
    # delay table for the model, reference to finebuf output at fine code 3
    figures.update({f"code{i}_ps": d[i] * 1e12 for i in range(COARSE_CODES)})
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("coarse", "fine"):
        print("usage: lines.py coarse|fine [FOLDER]", file=sys.stderr)
        return 2
    # a missing, garbled or incomplete input exits non-zero with no figure printed
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = (coarse_figures if argv[1] == "coarse" else fine_figures)(folder)
    except BenchError as error:
        print(f"lines.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
