#!/usr/bin/env python3
"""Figures of the coarse and fine line benches: lines.py coarse|fine [FOLDER].

The lines run on linereg's rails. The fine figures come from the delay from the coarse line's
output (cin) to fb, so that vdd_coarse, which settles over tens of nanoseconds, does not enter
the fine steps; the coarse step comes from ref to fb, at the corner's lock coarse code. Each
bench reports its rails' levels and how far they moved while they were measured.

The fine deck calls `lines.py codes [FOLDER]` before its runs, which writes the corner's lock
coarse code and its neighbour, the periods of its code windows and the run's end as a one-point
rawfile (codes.raw) that the deck loads, and `lines.py cpu` at its end, which prints the CPU
minutes of the ngspice run that called it."""

import os
import re
import sys
import tomllib
from pathlib import Path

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
# the fine deck writes its coarse code as the selects' weighted sum and their count, in vdd
COARSE_SUMS = ["coarse_code", "coarse_hot"]

LOCK_CODES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "lock_codes.toml"
HEADER = re.compile(r"^\* run at (\w+), ")

# Code windows of bench/fine.sp in its order: (fine code, coarse code, reference edges that
# the window holds, measured), the coarse code 0 for the lock code and 1 for its neighbour. The
# edge that enters the fine cell just after a switch falls before the window. The run holds the
# loop's fine codes, on which every fine figure is judged, and code 8 again at the neighbour
# for the coarse step.
LOCK, NEXT = 0, 1
FINE_JUDGED = tuple(range(LOOP_LOW, LOOP_HIGH + 1))
FINE_SEQUENCE = [(4, LOCK), (9, LOCK), (7, LOCK), (5, LOCK), (3, LOCK), (14, LOCK), (12, LOCK), (10, LOCK), (8, LOCK),
                 (8, NEXT), (6, LOCK), (15, LOCK), (13, LOCK), (11, LOCK)]
# windows at and just after the coarse switches
AROUND_COARSE = (9, 10)
# The first window lasts FIRST_PERIODS periods from the operating point, the others WINDOW
# periods, so that the last three edges timed in each cross the fine cell while the rails close
# in on their settled levels. At tt six periods do, except around the coarse switches, where
# vdd_coarse's kick on vdd_line's followers moved the delays by 0.5 ps at six.
FIRST_PERIODS = 10
WINDOW = 8
SHORT_WINDOWS = {"tt": 6}
# the deck's first switch, after the source's first edge and FIRST_PERIODS periods
FIRST_SWITCH = 0.6e-9 + FIRST_PERIODS * PERIOD


def window_periods(process):
    """(periods of a window, periods of the two windows around the coarse switches) at a corner."""
    return SHORT_WINDOWS.get(process, WINDOW), WINDOW


def fine_windows(process):
    """The fine deck's windows at a process corner, as (fine, coarse, edges, measured)."""
    short, around = window_periods(process)
    return ([FINE_SEQUENCE[0] + (FIRST_PERIODS + 1, True)]
            + [codes + (around if k in AROUND_COARSE else short, True) for k, codes in enumerate(FINE_SEQUENCE) if k])


def fine_stop(process):
    """End of the fine deck's run: the last window's end."""
    return FIRST_SWITCH + sum(window[2] for window in fine_windows(process)[1:]) * PERIOD


# Three delays closing in by at most this ratio an edge are extrapolated. Others whose last
# step is within STILL_PS are taken as they are: at ss the rails also drift by a fraction of a
# millivolt a period for tens of nanoseconds, which no window here outlasts.
SETTLING_RATIO = 0.85
STILL_PS = 1.0

# Start of the search: coarse code 0 and the loop's lowest fine code, which the loop must hold
# within START_PERIODS periods at 800 MHz. The plan keeps two fine steps and a fifth of the
# lines' part of the delay in hand, since the extracted t_d may be 20% slower.
START_PERIODS = 3
START_STEPS = 2
START_EXTRACTED = 0.2

# Runs of bench/coarse.sp at 800 MHz: the top code and code 0, each at fine code 3 and then 15.
# The top code's run goes on with trains of reference edges above 800 MHz: (MHz, first rising
# edge at the source, edges).
COARSE_RUNS = {COARSE_CODES - 1: "coarse_top.txt", 0: "coarse_bottom.txt"}
TOP_TRAINS = [(800, 0.2e-9, 29), (1000, 36.45e-9, 10), (1250, 46.45e-9, 10), (1600, 54.45e-9, 12)]
# A faster train draws more current and vdd_coarse sags through it, so the line's delay still
# grows by about 1% of a period a cycle at the train's end; a lost or extra pulse moves the
# output period by half or all of it.
TRAIN_PERIOD_TOLERANCE = 0.05
# pairs at the end of each part of a run that must agree, as a share of the delay, or a rail
# still moved; a millivolt on vdd_coarse moves the top code's 6 ns by about 5 ps
POINT_PAIRS = 3
POINT_SETTLED = 0.005
RAILS = ["v(vdd_coarse)", "v(vdd_line)", "v(vdd_copy)"]

# select edges of one switch lie within this of each other; away from them selects sit on a rail
SWITCH_SPREAD = 50e-12
SWITCH_GUARD = 150e-12
CAUGHT = "measured edge still in the fine cell at the next switch"


class BenchError(Exception):
    pass


# the corner's lock code

def run_process(folder):
    """Process corner of a run, from signoff's environment, else from the first line of run.sp."""
    process = os.environ.get("SIGNOFF_PROCESS")
    if process:
        return process
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            first = handle.readline()
    except OSError as error:
        raise BenchError(f"{deck}: {error}") from None
    match = HEADER.match(first)
    if not match:
        raise BenchError(f"{deck}: no corner in its first line")
    return match.group(1)


def lock_code(process, path=None):
    """(coarse, fine) of the loop's lock at the process corner."""
    path = LOCK_CODES if path is None else path
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    entry = table.get(process)
    if not isinstance(entry, dict):
        raise BenchError(f"{path} has no lock code for {process}")
    coarse, fine = entry.get("coarse"), entry.get("fine")
    if type(coarse) is not int or type(fine) is not int:
        raise BenchError(f"{path}: {process} needs integer coarse and fine codes")
    if not (0 <= coarse < COARSE_CODES and LOOP_LOW <= fine <= LOOP_HIGH):
        raise BenchError(f"{path}: lock code {coarse}, {fine} at {process} is outside the loop's codes")
    return coarse, fine


def lock_coarse(process, path=None):
    """The lock coarse code at a process corner, and the code the fine bench takes its step to:
    one above, or one below at the top code."""
    coarse, _ = lock_code(process, path)
    return coarse, coarse + 1 if coarse < COARSE_CODES - 1 else coarse - 1


def write_codes(folder, path=None):
    """codes.raw for the fine deck: the lock coarse code kc and its neighbour kn, the periods of
    a window (win) and of the two around the coarse switches (wcs), and the run's end (tstop)."""
    process = run_process(folder)
    kc, kn = lock_coarse(process, path)
    win, wcs = window_periods(process)
    values = {"kc": kc, "kn": kn, "win": win, "wcs": wcs, "tstop": f"{fine_stop(process):.6g}"}
    text = ["Title: lines", "Date: none", "Plotname: codes", "Flags: real", f"No. Variables: {len(values)}",
            "No. Points: 1", "Variables:"]
    text += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(values)]
    text += ["Values:"] + [(" 0" if index == 0 else "") + f"\t{value}" for index, value in enumerate(values.values())]
    Path(folder, "codes.raw").write_text("\n".join(text) + "\n")
    return kc, kn


def cpu_minutes(pid=None, proc="/proc"):
    """CPU minutes (user and system) so far of the nearest ngspice among the parents of this
    process (or of pid), within three generations: the deck's shell command runs in a shell."""
    pid = os.getppid() if pid is None else pid
    for _ in range(3):
        try:
            with open(f"{proc}/{pid}/comm") as handle:
                name = handle.read().strip()
            with open(f"{proc}/{pid}/stat") as handle:
                # after the command name: state, ppid, ..., utime and stime 12th and 13th
                fields = handle.read().rsplit(")", 1)[1].split()
            parent, ticks = int(fields[1]), int(fields[11]) + int(fields[12])
        except (OSError, IndexError, ValueError) as error:
            raise BenchError(f"process {pid}: unreadable ({error})") from None
        if name == "ngspice":
            return ticks / os.sysconf("SC_CLK_TCK") / 60
        pid = parent
    raise BenchError("no ngspice among the parents of this process")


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
    """vdd, as the level rb settles at while high; its edges overshoot it by tens of millivolts."""
    rb = column(table, "v(rb)", path)
    column(table, "v(fb)", path)
    if np.max(rb) < 1.0:
        raise BenchError(f"{path}: signals never reach a logic high")
    return float(np.median(rb[rb > np.max(rb) / 2]))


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


def coarse_sum(table, path, where):
    """Coarse code of a window of the fine deck, from the selects' sums; one select high."""
    code, hot = (column(table, name, path)[where] for name in COARSE_SUMS)
    if np.ptp(code) > 0.05 or np.ptp(hot) > 0.05:
        raise BenchError(f"{path}: the coarse selects move within a code window")
    if abs(hot[0] - 1) > 0.05:
        raise BenchError(f"{path}: {hot[0]:.2f} coarse selects high")
    found = int(round(code[0]))
    if abs(code[0] - found) > 0.05 or not 0 <= found < COARSE_CODES:
        raise BenchError(f"{path}: coarse code sum {code[0]:.2f} is no code")
    return found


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


def settled(x, path, what):
    """Settled value of three successive delays, and the last step.

    After a code change the rails settle over a few periods, and the delays approach their
    settled value geometrically, which Aitken extrapolation finds. A sequence that does not
    close in is taken at its last delay if its last step is within STILL_PS, and fails if not."""
    d1, d2 = x[1] - x[0], x[2] - x[1]
    if d1 * d2 > 0 and abs(d2) <= SETTLING_RATIO * abs(d1):
        q = d2 / d1
        return x[2] + d2 * q / (1 - q), d2
    if abs(d2) <= STILL_PS * 1e-12:
        return x[2], d2
    raise BenchError(f"{path}: {what}: delays {', '.join(f'{v * 1e12:.2f}' for v in x)} ps "
                     "do not settle, a rail still moves")


def measure_windows(table, path, vdd, spans, plan, decode, fine_of):
    """Settled delays of each code window, with their checks.

    plan holds a (codes..., reference edges, measured) entry for each window, decode(inside)
    gives the codes that a window holds and fine_of(codes) its fine code. In each measured
    window the last three reference edges whose waves leave the fine cell before the next change
    of the fine code are timed, and their delays extrapolated to the settled value. Returns, for
    each window, its codes, the settled delay from ref to fb, the time at which the last timed
    edge left the fine cell, the settled delay from entering the fine cell to fb and the mean of
    each rail while the last edge crossed the lines (None for a window without a measurement),
    and the smallest time from such an exit to the next change of the fine code."""
    t = table["time"]
    level = vdd / 2
    ref = crossings(t, column(table, "v(rb)", path), level, True)
    out = crossings(t, column(table, "v(fb)", path), level, True)
    entry = crossings(t, column(table, "v(cin)", path), level, False)
    leave = crossings(t, column(table, "v(fout)", path), level, False)
    rails = {name: column(table, name, path) for name in RAILS}
    if len(spans) != len(plan):
        raise BenchError(f"{path}: {len(spans)} code windows, expected {len(plan)}")

    decoded = [decode(inside) for _, _, inside in spans]
    result = []
    margin = None
    previous = None
    # The coarse line may take more than a period at the lock code. From the operating point the
    # k-th edge into the fine cell belongs to the k-th reference edge; later each reference edge
    # takes the entry edge within half a period of the coarse delay found in the window before,
    # which a coarse step moves by a fraction of a period.
    coarse_delay = None
    for k, ((start, end, _), want) in enumerate(zip(spans, plan)):
        codes, count, measured = decoded[k], want[-2], want[-1]
        if codes != tuple(want[:-2]):
            raise BenchError(f"{path}: window {k} holds codes {codes}, expected {tuple(want[:-2])}")
        mine = ref[(ref >= start) & (ref < end)]
        if len(mine) != count:
            raise BenchError(f"{path}: window {k} holds {len(mine)} reference edges, expected {count}")
        if not measured:
            result.append((codes, None, None, None, None))
            continue

        # A change of the fine code garbles the waves then in the fine cell, so only edges that
        # cross the cell between the fine switches around it are timed, and an output edge that
        # left the cell after the next fine switch belongs to no code. A coarse switch kicks
        # vdd_line through the followers' shared gate, so timed edges leave the fine cell before
        # the next switch of either code, and leave the coarse line before it too.
        fine_next = k + 1 < len(spans) and fine_of(decoded[k + 1]) != fine_of(codes)
        if k == 0:
            # no switch before it, so the edges that leave before the first switch pair up from
            # the start
            n = int(np.sum(out < end))
            delays = out[:n] - ref[:n]
            if n > len(mine) or np.any(delays <= 0) or np.any(np.abs(np.diff(delays)) > PERIOD / 4):
                raise BenchError(f"{path}: window 0: edge pairs disagree, an edge was lost or added")
            timed = list(zip(ref[:n], out[:n]))
        else:
            timed = []
            for r in mine:
                near = out[np.abs(out - (r + previous)) < PERIOD / 2]
                if len(near) > 1 and fine_next:
                    # A coarse step back moves the edge ahead of the expected time, so a garbled
                    # edge of the next fine switch can fall within half a period of it too.
                    before = [f for f in near if (exit_time(leave, f) or np.inf) <= end]
                    if len(before) == 1:
                        near = np.array(before)
                if len(near) != 1 and r + previous > end:
                    # still in the lines at the next switch, which may garble or lose it
                    continue
                if len(near) != 1:
                    raise BenchError(f"{path}: window {k}: {len(near)} output edges within half a period "
                                     f"of {(r + previous) * 1e9:.3f} ns")
                timed.append((r, near[0]))
        kept = []
        for r, f in timed:
            came_out = exit_time(leave, f)
            if came_out is None:
                raise BenchError(f"{path}: window {k}: edge at {f * 1e9:.3f} ns not seen leaving the cell")
            if came_out > end and k + 1 < len(spans):
                continue
            if coarse_delay is None:
                i = int(np.searchsorted(ref, r))
                went_in = entry[i:i + 1]
            else:
                went_in = entry[np.abs(entry - (r + coarse_delay)) < PERIOD / 2]
            if len(went_in) != 1:
                raise BenchError(f"{path}: window {k}: edge at {r * 1e9:.3f} ns not seen entering the cell")
            if k > 0 and fine_of(decoded[k - 1]) != fine_of(codes) and went_in[0] < start:
                raise BenchError(f"{path}: window {k}: edge entered the fine cell before its switch")
            # an edge still in the coarse line at the next switch is left out
            if went_in[0] < end:
                kept.append((r, f, came_out, went_in[0]))
        if len(kept) < 3:
            raise BenchError(f"{path}: window {k}: {CAUGHT}; {len(kept)} edges crossed it in time, 3 needed")
        kept = kept[-3:]
        coarse_delay = kept[-1][3] - kept[-1][0]
        if any(b[0] - a[0] > PERIOD * 1.5 for a, b in zip(kept[:-1], kept[1:])):
            raise BenchError(f"{path}: window {k}: timed edges are not successive")
        d, _ = settled([f - r for r, f, _, _ in kept], path, f"window {k}")
        through, last = settled([f - w for _, f, _, w in kept], path, f"window {k}")
        r, f, came_out, went_in = kept[-1]
        previous = f - r
        if fine_next:
            margin = end - came_out if margin is None else min(margin, end - came_out)
        # each rail over the time the last edge spent in the lines it feeds
        coarse_part, fine_part = (t >= r) & (t <= went_in), (t >= went_in) & (t <= f)
        levels = {name: float(np.mean(rails[name][coarse_part if name == "v(vdd_coarse)" else fine_part]))
                  for name in rails}
        levels["last_step"] = last
        result.append((codes, d, came_out, through, levels))
    return result, margin


# fine bench

def fine_figures(folder, lock=None, process=None):
    """Fine figures over the loop's codes. lock: (lock coarse code, neighbour), and process, the
    corner that sets the windows' periods, by default from the corner of the run."""
    path = os.path.join(folder, "fine.txt")
    process = process if process is not None else run_process(folder)
    kc, kn = lock if lock is not None else lock_coarse(process)
    table = read_table(path)
    vdd = supply_level(table, path)
    a2 = crossings(table["time"], column(table, "v(xf.a2)", path), vdd / 2, False)
    # the neighbour's select, as a wave between the rails, for the switch times
    table["next_select"] = vdd * np.abs(column(table, "coarse_code", path) - kc)
    spans = windows(table, FINE_SELECTS + ["next_select"], path, vdd)
    roles = {kc: LOCK, kn: NEXT}

    def decode(inside):
        code = fine_code(table, path, vdd, inside)[0]
        coarse = coarse_sum(table, path, inside)
        if coarse not in roles:
            raise BenchError(f"{path}: coarse code {coarse}, neither the lock code {kc} nor {kn}")
        return code, roles[coarse]

    measured, margin = measure_windows(table, path, vdd, spans, fine_windows(process), decode, lambda codes: codes[0])
    delay = {}
    path_delay = {}
    rail = {}
    coarse2 = None
    td_a = None
    for (code, coarse), d, left, through, levels in measured:
        if d is None:
            continue
        if coarse == NEXT:
            coarse2 = (code, d, levels)
            continue
        delay[code] = d
        path_delay[code] = through
        rail[code] = levels
        if FINE_PATHS[code] == (1, 1):
            # A stages 2 to 6 are in this path; their nodes fall as fb rises
            start = a2[(a2 < left) & (a2 > left - PERIOD)]
            if len(start) != 1:
                raise BenchError(f"{path}: no A-chain edge before the output at code {code}")
            td_a = (left - start[0]) / 4
    if coarse2 is None or td_a is None or sorted(delay) != list(FINE_JUDGED):
        raise BenchError(f"{path}: windows do not cover the loop's fine codes, the coarse step and the A chain")

    # steps from the fine cell's entry; the table from ref, as the loop sees it. d is indexed by
    # the code less LOOP_LOW.
    d = np.array([path_delay[i] for i in FINE_JUDGED])
    steps = np.diff(d)
    step = (d[-1] - d[0]) / (LOOP_HIGH - LOOP_LOW)
    coarse_step = (coarse2[1] - delay[coarse2[0]]) * (1 if kn > kc else -1)
    if step <= 0 or coarse_step <= 0:
        raise BenchError(f"{path}: fine step {step:.3g} s or coarse step {coarse_step:.3g} s not positive")

    # delay = K + b dt1 + c dt2 over the loop's codes
    bc = np.array([FINE_PATHS[i] for i in FINE_JUDGED], dtype=float)
    fit = np.column_stack([np.ones(len(FINE_JUDGED)), bc])
    (base, dt1, dt2), *_ = np.linalg.lstsq(fit, d, rcond=None)

    # rails while the edges crossed the lines
    line = np.array([rail[i]["v(vdd_line)"] for i in FINE_JUDGED])
    coarse_rail = np.array([rail[i]["v(vdd_coarse)"] for i in FINE_JUDGED])

    # Inner steps that enter one C stage more (dt2 - 2 dt1) and one fewer (3 dt1 - dt2) over the
    # loop's codes; they alternate about the mean unless dt2 / dt1 is 2.5.
    codes = FINE_JUDGED
    up = [steps[i] for i in range(len(steps)) if FINE_PATHS[codes[i + 1]][1] > FINE_PATHS[codes[i]][1]]
    down = [steps[i] for i in range(len(steps)) if FINE_PATHS[codes[i + 1]][1] < FINE_PATHS[codes[i]][1]]

    figures = {
        "step_ps": step * 1e12,
        "cover_steps": (d[-1] - d[0] - coarse_step) / step,
        "monotonic": int(np.all(steps > 0)),
        "dnl_steps": float(np.max(np.abs(steps / step - 1))),
        "step_spread_steps": float(np.std(steps / step - 1)),
        "dt1_ratio": dt1 / td_a,
        "dt2_ratio": dt2 / td_a,
        "dt1_coarse_ratio": dt1 / coarse_step,
        "dt2_coarse_ratio": dt2 / coarse_step,
        "dt2_dt1": dt2 / dt1,
        "step_c_up_steps": float(np.mean(up)) / step - 1,
        "step_c_down_steps": float(np.mean(down)) / step - 1,
        "coarse_step_fine_steps": coarse_step / step,
        "coarse_step_ps": coarse_step * 1e12,
        "lock_coarse_code": kc,
        "td_ps": td_a * 1e12,
        # the fit's delay at b = c = 0 less the eight stages every path passes: the input gates,
        # the two crossings and finebuf
        "fixed_ps": (base - 8 * td_a) * 1e12,
        "span_loop_ps": (d[-1] - d[0]) * 1e12,
        "switch_margin_ps": margin * 1e12,
        "line_rail_v": float(np.mean(line)),
        "line_drop_mv": (vdd - float(np.mean(line))) * 1e3,
        "line_rail_spread_mv": float(np.ptp(line)) * 1e3,
        "coarse_rail_v": float(np.mean(coarse_rail)),
        "coarse_rail_drift_mv": float(np.ptp(coarse_rail)) * 1e3,
        "coarse_rail_step_mv": (coarse2[2]["v(vdd_coarse)"] - rail[coarse2[0]]["v(vdd_coarse)"]) * 1e3,
        "copy_rail_v": float(np.mean([rail[i]["v(vdd_copy)"] for i in FINE_JUDGED])),
        "settle_last_step_ps": max(abs(rail[i]["last_step"]) for i in FINE_JUDGED) * 1e12,
    }
    # delay table, reference to finebuf output at the lock coarse code
    figures.update({f"code{i}_ps": delay[i] * 1e12 for i in FINE_JUDGED})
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


def settled_pairs(delays, path, part):
    """The last delay of a part of a run, once its last POINT_PAIRS agree."""
    if len(delays) < POINT_PAIRS:
        raise BenchError(f"{path}: {part}: {len(delays)} edge pairs, expected {POINT_PAIRS} or more")
    if np.any(np.abs(np.diff(delays)) > PERIOD / 4):
        raise BenchError(f"{path}: {part}: edge pairs disagree, an edge was lost or added")
    tail = np.array(delays[-POINT_PAIRS:])
    if np.ptp(tail) > POINT_SETTLED * tail[-1]:
        raise BenchError(f"{path}: {part}: delay still moves by {np.ptp(tail) * 1e12:.2f} ps, "
                         "the rails had not settled")
    return tail[-1], tail[-1] - tail[-2]


def coarse_run(folder, coarse, replica=False):
    """One coarse code's run: settled delays at fine codes 3 and 15, rails and settling.

    Edges pair from the start at fine code 3 up to the fine switch. After it, each reference
    edge of the 800 MHz train that entered at fine code 15 pairs with the output edge within
    half a period after its fine code 3 delay. Returns the table too, for the trains. With
    replica, it returns last the settled delay of the replica path at fine code 3, from each
    timed output edge to the one rising edge at the detector (fbd) within a period after it."""
    path = os.path.join(folder, COARSE_RUNS[coarse])
    table = read_table(path)
    vdd = supply_level(table, path)
    t = table["time"]
    switches = switch_times(table, FINE_SELECTS, path, vdd)
    if len(switches) != 1:
        raise BenchError(f"{path}: {len(switches)} fine switches, expected one")
    switch = switches[0]
    before, after = t < switch - SWITCH_GUARD, t > switch + SWITCH_GUARD
    if one_hot(table, COARSE_SELECTS, path, vdd) != coarse:
        raise BenchError(f"{path}: not coarse code {coarse}")
    codes = fine_code(table, path, vdd, before)[0], fine_code(table, path, vdd, after)[0]
    if codes != (LOOP_LOW, LOOP_HIGH):
        raise BenchError(f"{path}: not fine code {LOOP_LOW} and then {LOOP_HIGH}")
    ref = crossings(t, column(table, "v(rb)", path), vdd / 2, True)
    out = crossings(t, column(table, "v(fb)", path), vdd / 2, True)
    # edges of the 800 MHz train; the top code's faster trains start at the source after it
    slow = ref[ref < TOP_TRAINS[1][1]] if coarse == COARSE_CODES - 1 else ref

    early = out[out < switch]
    n = len(early)
    if n > len(ref):
        raise BenchError(f"{path}: more output edges than reference edges")
    low = list(early - ref[:n])
    if np.any(np.array(low) <= 0):
        raise BenchError(f"{path}: output edge before its reference edge")
    d_low, settle_low = settled_pairs(low, path, f"fine code {LOOP_LOW}")
    r_low = ref[n - 1]

    high = []
    for r in slow[(slow > switch) & (slow + d_low + PERIOD / 2 < t[-1])]:
        near = out[(out > r + d_low) & (out < r + d_low + PERIOD / 2)]
        if len(near) != 1:
            raise BenchError(f"{path}: {len(near)} output edges for one reference edge after the switch")
        high.append(near[0] - r)
    d_high, settle_high = settled_pairs(high, path, f"fine code {LOOP_HIGH}")

    crossing = (t >= r_low) & (t <= r_low + d_low)
    levels = {name: float(np.mean(column(table, name, path)[crossing])) for name in RAILS}
    result = (d_low, d_high, levels, max(abs(settle_low), abs(settle_high)), table, vdd)
    if not replica:
        return result
    fbd = crossings(t, column(table, "v(fbd)", path), vdd / 2, True)
    through = []
    for f in early:
        after = fbd[(fbd > f) & (fbd < f + PERIOD)]
        if len(after) != 1:
            raise BenchError(f"{path}: {len(after)} edges at the detector within a period of the output "
                             f"edge at {f * 1e9:.3f} ns")
        through.append(after[0] - f)
    d_replica, _ = settled_pairs(through, path, "replica path")
    return result + (d_replica,)


def train_cycles(table, vdd, delay, path):
    """High time, low time and period at fb of the last whole cycle of each reference train.

    Each train's last two rising edges at rb pair with the fb edges within half its period of
    the delay found for the train before, starting from the 800 MHz delay at fine code 15. A
    train whose output edges do not pair gives None."""
    t = table["time"]
    ref = crossings(t, column(table, "v(rb)", path), vdd / 2, True)
    out = crossings(t, column(table, "v(fb)", path), vdd / 2, True)
    fall = crossings(t, column(table, "v(fb)", path), vdd / 2, False)
    cycles = {}
    for mhz, start, count in TOP_TRAINS:
        period = 1e-6 / mhz
        mine = ref[(ref > start) & (ref < start + (count - 0.5) * period + 0.5e-9)]
        if len(mine) != count or np.any(np.abs(np.diff(mine) - period) > 0.01 * period):
            raise BenchError(f"{path}: the {mhz} MHz train has {len(mine)} edges or is not at {mhz} MHz")
        pair = [out[np.abs(out - (r + delay)) < period / 2] for r in mine[-2:]]
        if any(len(p) != 1 for p in pair):
            cycles[mhz] = None
            continue
        r0, r1 = pair[0][0], pair[1][0]
        delay = r1 - mine[-1]
        between = fall[(fall > r0) & (fall < r1)]
        if len(between) != 1:
            cycles[mhz] = None
            continue
        high = between[0] - r0
        cycles[mhz] = (high, r1 - r0 - high, r1 - r0)
    return cycles


def coarse_figures(folder):
    top_code = COARSE_CODES - 1
    top_low, top_high, top_rails, top_settle, table, vdd = coarse_run(folder, top_code)
    bottom_low, bottom_high, bottom_rails, bottom_settle, bottom_table, _, replica = coarse_run(folder, 0, True)
    top = top_low - bottom_low
    span = bottom_high - bottom_low
    if top <= 0 or span <= 0:
        raise BenchError(f"{folder}: coarse range {top:.3g} s or fine span {span:.3g} s not positive")
    runs = train_cycles(table, vdd, top_high, os.path.join(folder, COARSE_RUNS[top_code]))

    # highest frequency below which every tested one passes
    lock_high = 0.0
    for mhz in TOP_MHZ:
        out = runs[mhz]
        period = 1e-6 / mhz
        ok = (out is not None and abs(out[2] - period) < TRAIN_PERIOD_TOLERANCE * period
              and min(out[0], out[1]) >= HIGH_MIN * period)
        if not ok:
            break
        lock_high = mhz
    out = runs[800]
    if out is None:
        raise BenchError(f"{folder}: no whole cycle at the output at 800 MHz")
    supply = supply_level(bottom_table, folder)

    # the search's start, coarse code 0 at the loop's lowest fine code, against START_PERIODS
    start = bottom_low + replica
    margin = START_PERIODS * PERIOD - start
    needed = START_STEPS * span / (LOOP_HIGH - LOOP_LOW) + START_EXTRACTED * bottom_low

    return {
        "td_ps": top / top_code * 1e12,
        "range_ns": top * 1e9,
        "span_ns": span * 1e9,
        "span_top_ns": (top_high - top_low) * 1e9,
        "lock_low_mhz": 1e3 / ((top + span) * 1e9),
        "lock_high_mhz": lock_high,
        "duty_top_pct": 100 * out[0] / out[2],
        "code0_ps": bottom_low * 1e12,
        f"code{top_code}_ps": top_low * 1e12,
        "coarse_rail_bottom_v": bottom_rails["v(vdd_coarse)"],
        "coarse_rail_top_v": top_rails["v(vdd_coarse)"],
        "line_rail_v": top_rails["v(vdd_line)"],
        "line_drop_mv": (supply - top_rails["v(vdd_line)"]) * 1e3,
        "coarse_drop_top_mv": (supply - top_rails["v(vdd_coarse)"]) * 1e3,
        "coarse_drop_bottom_mv": (supply - bottom_rails["v(vdd_coarse)"]) * 1e3,
        "settle_last_ps": max(top_settle, bottom_settle) * 1e12,
        "replica_ps": replica * 1e12,
        "start_delay_ns": start * 1e9,
        "start_margin_ps": margin * 1e12,
        "start_margin_needed_ps": needed * 1e12,
        "start_margin_spare_ps": (margin - needed) * 1e12,
    }


# mismatch samples of the fine bench

def sample_number(name):
    match = re.fullmatch(r"\w+_sample_(\d+)", name)
    return int(match.group(1)) if match else None


def mc_figures(folder):
    """Monotonic count, DNL range and pooled step spread over the mismatch samples of a fine run.

    folder holds signoff's run folders, one CORNER_sample_N for each sample; each is measured as
    the fine bench measures it. The spread is the rms over the samples of each sample's spread of
    its steps about their mean, as a share of that mean."""
    runs = sorted((n, name) for name in os.listdir(folder) if (n := sample_number(name)) is not None) \
        if os.path.isdir(folder) else []
    if not runs:
        raise BenchError(f"{folder}: no mismatch samples")
    dnl, monotonic, spreads = {}, 0, []
    for n, name in runs:
        f = fine_figures(os.path.join(folder, name))
        dnl[n] = f["dnl_steps"]
        monotonic += f["monotonic"]
        spreads.append(f["step_spread_steps"])
    worst = max(dnl, key=dnl.get)
    return {
        "samples": len(runs),
        "monotonic_samples": monotonic,
        "dnl_min_steps": min(dnl.values()),
        "dnl_max_steps": dnl[worst],
        "dnl_worst_sample": worst,
        "step_spread_steps": float(np.sqrt(np.mean(np.square(spreads)))),
    }


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("coarse", "fine", "codes", "mc", "cpu"):
        print("usage: lines.py coarse|fine|codes|mc|cpu [FOLDER]", file=sys.stderr)
        return 2
    if argv[1] == "cpu":
        # called by a deck's .control; an unread CPU time fails the deck's run
        try:
            print(f"cpu_minutes = {cpu_minutes():.4g}")
        except BenchError as error:
            print(f"lines.py cpu: {error}", file=sys.stderr)
            return 1
        return 0
    # a missing, garbled or incomplete input exits non-zero with no figure printed
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "codes":
        # called by the fine deck from its run folder
        folder = argv[2] if len(argv) == 3 else "."
        try:
            write_codes(folder)
        except BenchError as error:
            print(f"lines.py codes: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        figures = {"coarse": coarse_figures, "fine": fine_figures, "mc": mc_figures}[argv[1]](folder)
    except BenchError as error:
        print(f"lines.py: {error}", file=sys.stderr)
        return 1
    if argv[1] in ("fine", "mc"):
        print(f"fine codes judged: {FINE_JUDGED[0]} to {FINE_JUDGED[-1]}, the loop's codes, for the step, the span, "
              f"monotonicity and DNL; code 8 at the neighbouring coarse code for the coarse step")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
