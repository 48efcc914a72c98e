#!/usr/bin/env python3
"""Figures of the coarse and fine line benches: lines.py coarse|fine [FOLDER]."""

import glob
import os
import sys

import numpy as np

FINE_CODES = 19
LOOP_LOW, LOOP_HIGH = 3, 15
COARSE_CODES = 26
HIGH_MIN = 0.4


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


def edge_delay(t, ref, target, level, rising=True, target_rising=True):
    """Delay from the last paired ref edge to its target edge.

    The run starts from its operating point, so the k-th target edge belongs to the
    k-th ref edge even when the delay exceeds a period. Every pair after the first
    must agree to 1 ps, which catches a lost or extra edge.
    """
    tr = crossings(t, ref, level, rising)
    tt = crossings(t, target, level, target_rising)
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


def supply_level(table, path):
    vdd = None
    for name in ("v(rb)", "v(fb)"):
        top = np.max(column(table, name, path))
        vdd = top if vdd is None else max(vdd, top)
    if vdd < 1.0:
        raise BenchError(f"{path}: signals never reach a logic high")
    return vdd


# select decoding

def one_hot(table, names, path, vdd):
    """Index of the one select that is high; all must be settled rails."""
    high = []
    for i, name in enumerate(names):
        if name is None:
            continue
        v = column(table, name, path)
        if np.ptp(v) > 0.05 * vdd:
            raise BenchError(f"{path}: {name} moves during the run")
        if v[0] > 0.5 * vdd:
            high.append(i)
    if len(high) != 1:
        raise BenchError(f"{path}: {len(high)} of {', '.join(n for n in names if n)} high")
    return high[0]


def fine_code(table, path, vdd):
    c = one_hot(table, [f"v(swa{i})" for i in range(5)], path, vdd)
    p = one_hot(table, [None] + [f"v(swb{i})" for i in range(1, 7)], path, vdd)
    b = p - c
    code = 2 * b + 5 * c - 4
    if not (0 <= b <= 4 and 0 <= code < FINE_CODES):
        raise BenchError(f"{path}: crossings {c}, {p} are no code of the table")
    return code, b, c


# fine bench

def fine_figures(folder):
    paths = sorted(glob.glob(os.path.join(folder, "fine_*.txt")))
    if not paths:
        raise BenchError(f"{folder}: no fine_*.txt files")
    delay = {}
    codes = {}
    coarse2 = None
    td_a = None
    for path in paths:
        table = read_table(path)
        vdd = supply_level(table, path)
        t = table["time"]
        d = edge_delay(t, column(table, "v(rb)", path), column(table, "v(fb)", path), vdd / 2)
        code, b, c = fine_code(table, path, vdd)
        coarse = one_hot(table, [None, "v(sel1)", "v(sel2)"], path, vdd)
        if coarse == 1:
            if code in delay:
                raise BenchError(f"{path}: code {code} twice")
            delay[code] = d
            codes[code] = (b, c)
            if b == 0 and c == 1:
                # A stages 1 to 6 are all in this path; their nodes fall as fb rises
                td_a = edge_delay(t, column(table, "v(xf.a1)", path),
                                  column(table, "v(fout)", path), vdd / 2,
                                  rising=False, target_rising=False) / 5
        else:
            if coarse2 is not None:
                raise BenchError(f"{path}: second coarse step run")
            coarse2 = (code, d)
    missing = sorted(set(range(FINE_CODES)) - set(delay))
    if missing:
        raise BenchError(f"{folder}: no run for fine codes {missing}")
    if coarse2 is None:
        raise BenchError(f"{folder}: no coarse step run")
    if td_a is None:
        raise BenchError(f"{folder}: no A-chain delay")

    d = np.array([delay[i] for i in range(FINE_CODES)])
    steps = np.diff(d)
    step = (d[LOOP_HIGH] - d[LOOP_LOW]) / (LOOP_HIGH - LOOP_LOW)
    mean_all = (d[-1] - d[0]) / (FINE_CODES - 1)
    coarse_step = coarse2[1] - delay[coarse2[0]]
    if step <= 0 or coarse_step <= 0:
        raise BenchError(f"{folder}: fine step {step:.3g} s or coarse step {coarse_step:.3g} s not positive")

    # delay = K + b dt1 + c dt2 over the whole table
    bc = np.array([codes[i] for i in range(FINE_CODES)], dtype=float)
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
    delay = {}
    for code in range(COARSE_CODES):
        path = os.path.join(folder, f"coarse_sel{code}.txt")
        table = read_table(path)
        vdd = supply_level(table, path)
        names = [f"v(sel{i})" for i in range(COARSE_CODES)]
        if one_hot(table, names, path, vdd) != code:
            raise BenchError(f"{path}: not coarse code {code}")
        if fine_code(table, path, vdd)[0] != LOOP_LOW:
            raise BenchError(f"{path}: not fine code {LOOP_LOW}")
        delay[code] = edge_delay(table["time"], column(table, "v(rb)", path),
                                 column(table, "v(fb)", path), vdd / 2)
    path = os.path.join(folder, "coarse_span.txt")
    table = read_table(path)
    vdd = supply_level(table, path)
    if fine_code(table, path, vdd)[0] != LOOP_HIGH:
        raise BenchError(f"{path}: not fine code {LOOP_HIGH}")
    if one_hot(table, [f"v(sel{i})" for i in range(COARSE_CODES)], path, vdd) != 0:
        raise BenchError(f"{path}: not coarse code 0")
    span = edge_delay(table["time"], column(table, "v(rb)", path),
                      column(table, "v(fb)", path), vdd / 2) - delay[0]

    d = np.array([delay[i] for i in range(COARSE_CODES)])
    top = d[-1] - d[0]
    if top <= 0 or span <= 0:
        raise BenchError(f"{folder}: coarse range {top:.3g} s or fine span {span:.3g} s not positive")

    runs = {}
    for path in glob.glob(os.path.join(folder, "coarse_mhz*.txt")):
        mhz = float(os.path.basename(path)[len("coarse_mhz"):-len(".txt")])
        table = read_table(path)
        vdd = supply_level(table, path)
        if one_hot(table, [f"v(sel{i})" for i in range(COARSE_CODES)], path, vdd) != COARSE_CODES - 1:
            raise BenchError(f"{path}: not the top coarse code")
        period = 1e-6 / mhz
        ref = high_low(table["time"], column(table, "v(rb)", path), vdd / 2, period)
        if ref is None or abs(ref[2] - period) > 0.01 * period:
            raise BenchError(f"{path}: reference is not at {mhz:g} MHz")
        out = high_low(table["time"], column(table, "v(fb)", path), vdd / 2, period)
        runs[mhz] = out
    if 800.0 not in runs:
        raise BenchError(f"{folder}: no 800 MHz run")

    # highest frequency below which every tested one passes
    lock_high = 0.0
    for mhz in sorted(runs):
        out = runs[mhz]
        period = 1e-6 / mhz
        ok = (out is not None and abs(out[2] - period) < 0.01 * period
              and min(out[0], out[1]) >= HIGH_MIN * period)
        if not ok:
            break
        lock_high = mhz
    out = runs[800.0]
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
