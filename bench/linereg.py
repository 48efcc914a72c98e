#!/usr/bin/env python3
"""Figures of the linereg bench: linereg.py [FOLDER].

The deck calls it between its runs as well: `codes` writes the corner's lock codes, `first` the
lines' loaded rail levels from the first run, and `loaded` the levels and load currents of the
main run, each as a one-point rawfile in the run folder that the deck loads.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lines  # noqa: E402
from lines import FINE_PATHS, BenchError, column, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOCK_CODES = ROOT / "tests" / "cases" / "lock_codes.toml"
COARSE_CODES = 26
LOOP_LOW, LOOP_HIGH = 3, 15

# schedule of bench/linereg.sp
PERIOD = 1.25e-9
T_SWITCH = 1.5 * PERIOD + 0.4e-9
T_ON = T_SWITCH + 4 * PERIOD
T_OFF = T_ON + 22 * PERIOD
T_FINE = T_OFF + 4 * PERIOD
T_COARSE = T_FINE + 10 * PERIOD
T_END = T_COARSE + 30 * PERIOD
FIRST_END = 12e-9
LEVEL_START = T_ON + 16 * PERIOD   # levels over the last six periods with the copy on
LEVEL_PERIODS = 6
EDGE_TOLERANCE = 0.1e-9

# Settling band: 0.5 mV on the lines moves the pad about 1.4 ps at tt (2.7 ps/mV on the rail),
# an eighth of a fine step.
BAND = 0.5e-3
FINAL_PERIODS = 2

# ripple run: 20 mV pp at 10 MHz from 5 ns, one whole period from 15 ns
RIPPLE_START = 15e-9
RIPPLE_PERIOD = 100e-9
RIPPLE_PP = 20e-3
STANDIN_TOLERANCE = 0.03

RAILS = ("line", "copy", "coarse")
FOLLOWER = {"line": "xfl1", "copy": "xfc1", "coarse": "xfk1"}
BLEEDER = {"line": "xbl", "copy": "xbc", "coarse": "xbk"}
STANDIN = {"line": "xrll", "copy": "xrlp", "coarse": "xrlc"}
# first gate that each group puts on a line output: its pfet conducts while the input sits low
GATES = {"dqs": "xdll.xdqs.xm2", "clk": "xdll.xclk.xm2", "replica": "xdll.xrep.xdrv.xm2",
         "monitor": "xdll.xmon.xrep.xdrv.xm2"}
HEADER = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
INSTANCE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_03v3_nvt\s+(.*)$", re.I)


def rail(name):
    return f"v(xdll.vdd_{name})"


def follower(name, quantity):
    return f"@m.xdll.xreg.{FOLLOWER[name]}.msky130_fd_pr__nfet_03v3_nvt[{quantity}]"


def bleeder(name):
    return f"@r.xdll.xreg.{BLEEDER[name]}.rend1[i]"


def gate(group):
    return f"@m.{GATES[group]}.msky130_fd_pr__pfet_01v8[id]"


# codes

def lock_code(process, path=None):
    """(coarse, fine) of the loop's lock at the process corner."""
    return lines.lock_code(process, LOCK_CODES if path is None else path)


def run_corner(deck):
    """(process, vdd, temp) from the first line, which signoff writes at the top of run.sp."""
    try:
        first = Path(deck).read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise BenchError(f"{deck}: {error}") from None
    match = HEADER.match(first)
    if not match:
        raise BenchError(f"{deck}: no corner in its first line")
    return match.group(1), float(match.group(2)), float(match.group(3))


def is_typical(process, vdd, temp):
    """The ripple figure's corner: the specification has ripple at typical only."""
    return process == "tt" and abs(vdd - 1.8) < 1e-6 and abs(temp - 25) < 1e-6


def steps(coarse, fine):
    """Codes after the fine step and after the coarse step, one code up unless at the top."""
    return (coarse + 1 if coarse < COARSE_CODES - 1 else coarse - 1,
            fine + 1 if fine < LOOP_HIGH else fine - 1)


def crossing_points(fine):
    """Positions of the one-hot swa and swb selects of a fine code."""
    b, c = FINE_PATHS[fine]
    return c, b + c


def schedule(coarse, fine, ripple):
    """Deck parameters: codes before and after each step, and the ripple flag."""
    coarse_next, fine_next = steps(coarse, fine)
    a0, b0 = crossing_points(fine)
    a1, b1 = crossing_points(fine_next)
    return {"kc0": coarse, "kc1": coarse_next, "fa0": a0, "fb0": b0, "fa1": a1, "fb1": b1,
            "ripple": int(ripple)}


def write_raw(path, values):
    """One-point ascii rawfile that ngspice's load reads."""
    names = list(values)
    if not names:
        raise BenchError(f"{path}: nothing to write")
    lines = ["Title: linereg", "Date: none", "Plotname: linereg", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tnotype" for i, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{float(values[names[0]]):.9e}")
    lines += [f"\t{float(values[name]):.9e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw(path):
    """Values of a one-point rawfile written by write_raw."""
    try:
        text = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    try:
        start = text.index("Variables:")
        stop = text.index("Values:")
        names = [line.split()[1] for line in text[start + 1:stop]]
        values = [float(line.split()[-1]) for line in text[stop + 1:] if line.strip()]
    except (ValueError, IndexError):
        raise BenchError(f"{path}: not a one-point rawfile") from None
    if len(values) != len(names) or not names:
        raise BenchError(f"{path}: {len(names)} names and {len(values)} values")
    return dict(zip(names, values))


# waveforms

def window_mean(t, v, start, stop):
    """Mean of v over [start, stop], trapezoids on the simulator's points."""
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise BenchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.interp(tt, t, v)
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (stop - start))


def period_means(t, v, start, count, period=PERIOD):
    """Mean of v over each of count whole periods from start."""
    return np.array([window_mean(t, v, start + k * period, start + (k + 1) * period) for k in range(count)])


def settling(means, final, band=BAND, period=PERIOD):
    """Time from the event to the end of the last period whose mean lies outside final ± band.

    means[k] is the mean over period k after the event; 0 if none lies outside. A rail that
    still moves by more than half the band over the last two periods has no final value yet.
    """
    if len(means) < FINAL_PERIODS + 1:
        raise BenchError("too few periods after the event")
    if abs(means[-1] - means[-2]) > band / 2:
        raise BenchError(f"rail still moves {abs(means[-1] - means[-2]) * 1e3:.2f} mV a period at the end")
    outside = np.nonzero(np.abs(means - final) > band)[0]
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) * period)


def crossings(t, v, level):
    """Times at which v crosses level, either way, interpolated."""
    above = v >= level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def switch_times(t, v, level):
    times = crossings(t, v, level)
    return [float(x) for x in times]


def near(times, expected, what):
    if len(times) != len(expected) or any(abs(a - b) > EDGE_TOLERANCE for a, b in zip(times, expected)):
        shown = ", ".join(f"{x * 1e9:.3f}" for x in times)
        raise BenchError(f"{what} switches at [{shown}] ns, expected at "
                         + ", ".join(f"{x * 1e9:.3f}" for x in expected))


def code_at(t, v, when, what):
    value = float(np.interp(when, t, v))
    code = int(round(value))
    if abs(value - code) > 0.05:
        raise BenchError(f"{what} is {value:.3f} at {when * 1e9:.3f} ns, not a whole code")
    return code


def read_point(path):
    """First row of a wrdata file, by name: an operating point or the first point of a run."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            row = handle.readline().split()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    # the first column is the plot's scale: time, or a vector of an operating point
    if len(names) < 2 or not all(name[0].isalpha() or name[0] == "@" for name in names):
        raise BenchError(f"{path}: no vector names in the first line")
    if len(row) != len(names):
        raise BenchError(f"{path}: the first row does not match the {len(names)} names")
    try:
        values = [float(x) for x in row]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if not all(np.isfinite(values)):
        raise BenchError(f"{path}: value not finite")
    return dict(zip(names[1:], values[1:]))


def value(point, name, path):
    if name not in point:
        raise BenchError(f"{path}: no column {name}")
    return point[name]


# follower widths from the netlist

def follower_widths(cells):
    """Total width of the native followers on each rail, and the width of the probed one."""
    try:
        text = Path(cells).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{cells}: {error}") from None
    inside = False
    found = {name: [] for name in RAILS}
    probed = {}
    for line in text:
        words = line.split()
        if words[:2] == [".subckt", "linereg"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        match = INSTANCE.match(line.strip()) if inside else None
        if not match:
            continue
        name, _, _, source, _, rest = match.groups()
        width = re.search(r"\bw=([0-9.eE+-]+)", rest)
        length = re.search(r"\bl=([0-9.eE+-]+)", rest)
        if not width or not length:
            raise BenchError(f"{cells}: {name} has no w or l")
        for rail_name in RAILS:
            if source == f"vdd_{rail_name}":
                found[rail_name].append((float(width.group(1)), float(length.group(1))))
                if name.lower() == FOLLOWER[rail_name]:
                    probed[rail_name] = (float(width.group(1)), float(length.group(1)))
    result = {}
    for rail_name in RAILS:
        if rail_name not in probed:
            raise BenchError(f"{cells}: no follower {FOLLOWER[rail_name]} on vdd_{rail_name}")
        if any(size != probed[rail_name] for size in found[rail_name]):
            raise BenchError(f"{cells}: the followers on vdd_{rail_name} differ in size")
        result[rail_name] = len(found[rail_name])
    return result


# steps of the deck

def codes(folder=".", path=None):
    process, vdd, temp = run_corner(os.path.join(folder, "run.sp"))
    coarse, fine = lock_code(process, path)
    write_raw(os.path.join(folder, "codes.raw"), schedule(coarse, fine, is_typical(process, vdd, temp)))


def first(folder="."):
    """Loaded level of the lines' rails over the last two periods of the first run."""
    path = os.path.join(folder, "first.txt")
    table = read_table(path)
    t = table["time"]
    if abs(t[-1] - FIRST_END) > 1e-12:
        raise BenchError(f"{path}: run ends at {t[-1] * 1e9:.3f} ns, not {FIRST_END * 1e9:.3f}")
    write_raw(os.path.join(folder, "first.raw"),
              {name: window_mean(t, column(table, rail(name), path), t[-1] - 2 * PERIOD, t[-1])
               for name in ("line", "coarse")})


def load_current(table, path, counts, name, start=LEVEL_START, periods=LEVEL_PERIODS):
    """Mean follower current of one rail, less its bleeder: what its lines draw."""
    t = table["time"]
    stop = start + periods * PERIOD
    total = counts[name] * window_mean(t, column(table, follower(name, "id"), path), start, stop)
    bleed = abs(window_mean(t, column(table, bleeder(name), path), start, stop))
    if total <= bleed:
        raise BenchError(f"{path}: vdd_{name} carries no load current")
    return total - bleed


def load_currents(table, path, counts, start=LEVEL_START, periods=LEVEL_PERIODS):
    """Load current of each rail over the window."""
    return {name: load_current(table, path, counts, name, start, periods) for name in RAILS}


def loaded(folder="."):
    """Levels and load currents of the rails over the main run's level window."""
    path = os.path.join(folder, "main.txt")
    table = read_table(path)
    t = table["time"]
    stop = LEVEL_START + LEVEL_PERIODS * PERIOD
    values = {name: window_mean(t, column(table, rail(name), path), LEVEL_START, stop) for name in RAILS}
    counts = follower_widths(os.path.join(folder, "cells.spice"))
    values.update({f"i{name}": current for name, current in load_currents(table, path, counts).items()})
    write_raw(os.path.join(folder, "loaded.raw"), values)


# figures

def check_schedule(table, path, vdd, expected_codes):
    """mon_en and the codes switch when the deck's schedule says, at the expected codes."""
    t = table["time"]
    if abs(t[-1] - T_END) > 1e-12:
        raise BenchError(f"{path}: run ends at {t[-1] * 1e9:.3f} ns, not {T_END * 1e9:.3f}")
    near(switch_times(t, column(table, "v(mon_en)", path), vdd / 2), [T_ON, T_OFF], f"{path}: mon_en")
    for name in ("coarse_hot", "fine_a_hot", "fine_b_hot", "copy_a_hot", "copy_b_hot"):
        hot = column(table, name, path)
        away = (np.abs(t - T_FINE) > EDGE_TOLERANCE) & (np.abs(t - T_COARSE) > EDGE_TOLERANCE)
        if np.any(np.abs(hot[away] - 1) > 0.05):
            raise BenchError(f"{path}: {name} is not one-hot")
    coarse, fine = expected_codes
    coarse_next, fine_next = steps(coarse, fine)
    a0, b0 = crossing_points(fine)
    a1, b1 = crossing_points(fine_next)
    # every period's middle, half a period from any switch
    for when in T_SWITCH + (np.arange(int((T_END - T_SWITCH) / PERIOD)) + 0.5) * PERIOD:
        if when < T_FINE:
            want = (coarse, a0, b0, a0, b0)
        elif when < T_COARSE:
            want = (coarse, a1, b1, a0, b0)
        else:
            want = (coarse_next, a1, b1, a0, b0)
        found = tuple(code_at(t, column(table, name, path), when, f"{path}: {name}")
                      for name in ("coarse_code", "fine_a", "fine_b", "copy_a", "copy_b"))
        if found != want:
            raise BenchError(f"{path}: codes {found} at {when * 1e9:.3f} ns, expected {want}")


def rising(t, v, level):
    """Times at which v crosses level upward, interpolated."""
    idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def check_running(table, path, vdd, node, start, stop, what):
    """The node rises once a period, with no edge lost or added, from start to stop."""
    t = table["time"]
    rises = rising(t, column(table, node, path), vdd / 2)
    rises = rises[(rises >= start - PERIOD) & (rises <= stop + PERIOD)]
    gaps = np.diff(rises)
    if (len(rises) < 2 or rises[0] > start or rises[-1] < stop
            or np.any(np.abs(gaps - PERIOD) > 0.05 * PERIOD)):
        raise BenchError(f"{path}: {what} does not rise once a period "
                         f"from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


def main_figures(folder, expected_codes, counts):
    path = os.path.join(folder, "main.txt")
    table = read_table(path)
    t = table["time"]
    supply = column(table, "v(vdd)", path)
    vdd = float(np.median(supply))
    check_schedule(table, path, vdd, expected_codes)
    start = read_raw(os.path.join(folder, "first.raw"))
    for name in ("line", "coarse"):
        if abs(column(table, rail(name), path)[0] - start[name]) > 1e-4:
            raise BenchError(f"{path}: vdd_{name} does not start at the first run's level")
    stop = LEVEL_START + LEVEL_PERIODS * PERIOD
    check_running(table, path, vdd, "v(xdll.line)", LEVEL_START, stop, "the line output")
    check_running(table, path, vdd, "v(xdll.xmon.line)", LEVEL_START, stop, "the copy's output")

    def mean(name, start=LEVEL_START, end=stop):
        return window_mean(t, column(table, name, path), start, end)

    figures = {}
    levels = {name: mean(rail(name)) for name in RAILS}
    for name in RAILS:
        figures[f"drop_{name}_mv"] = (mean("v(vdd)") - levels[name]) * 1e3
    for name in RAILS:
        vds = supply - column(table, rail(name), path)
        margin = vds - column(table, follower(name, "vdsat"), path)
        inside = (t >= LEVEL_START) & (t <= stop)
        figures[f"sat_{name}_mv"] = window_mean(t, margin, LEVEL_START, stop) * 1e3
        figures[f"sat_{name}_min_mv"] = float(np.min(margin[inside])) * 1e3
    figures["copy_minus_line_mv"] = (levels["copy"] - levels["line"]) * 1e3
    figures["coarse_minus_line_mv"] = (levels["coarse"] - levels["line"]) * 1e3
    for node, name in (("v(xdll.xreg.gl)", "line"), ("v(xdll.xreg.gc)", "copy")):
        figures[f"gate_{name}_sag_mv"] = (mean("v(vdd)") - mean(node)) * 1e3
    for name, current in load_currents(table, path, counts).items():
        figures[f"load_{name}_ma"] = current * 1e3
    figures["bias_ua"] = sum(abs(mean(bleeder(name))) for name in RAILS) * 1e6

    # settling after each event, period by period
    copy = column(table, rail("copy"), path)
    line = column(table, rail("line"), path)
    coarse = column(table, rail("coarse"), path)
    on = period_means(t, copy, T_ON, 22)
    figures["settle_copy_on_ns"] = settling(on, levels["copy"]) * 1e9
    figures["copy_on_step_mv"] = (levels["copy"] - window_mean(t, copy, T_ON - PERIOD, T_ON)) * 1e3
    off = period_means(t, copy, T_OFF, 4)
    figures["copy_off_rise_mv"] = (off[-1] - levels["copy"]) * 1e3
    line_off = period_means(t, line, T_OFF, 4)
    figures["line_after_mon_off_mv"] = float(np.max(np.abs(line_off - levels["line"]))) * 1e3
    for event, start, stop, nodes in (("fine", T_FINE, T_COARSE, (("line", line),)),
                                      ("coarse", T_COARSE, T_END, (("coarse", coarse), ("line", line)))):
        for name, v in nodes:
            means = period_means(t, v, start, int(round((stop - start) / PERIOD)))
            final = float(np.mean(means[-FINAL_PERIODS:]))
            before = window_mean(t, v, start - 2 * PERIOD, start)
            try:
                figures[f"settle_{name}_{event}_ns"] = settling(means, final) * 1e9
            except BenchError as error:
                raise BenchError(f"{path}: vdd_{name} after the {event} step: {error}") from None
            figures[f"step_{name}_{event}_mv"] = (final - before) * 1e3
            figures[f"peak_{name}_{event}_mv"] = float(np.max(np.abs(means - final))) * 1e3
    coarse_next = steps(*expected_codes)[0]
    figures["coarse_per_code_mv"] = figures["step_coarse_coarse_mv"] / (coarse_next - expected_codes[0])
    # the coarse line's current a code, from the follower's over the last periods of each code
    tail = T_END - FINAL_PERIODS * PERIOD
    before = load_current(table, path, counts, "coarse", T_COARSE - FINAL_PERIODS * PERIOD, FINAL_PERIODS)
    after = load_current(table, path, counts, "coarse", tail, FINAL_PERIODS)
    figures["load_coarse_per_code_ua"] = (after - before) / (coarse_next - expected_codes[0]) * 1e6
    return figures, levels


def static_figures(folder, levels):
    """Gate currents with the clock stopped, the lines' outputs high and the rails held at their
    loaded levels; and the rails' drop at rest, from the first operating point."""
    path = os.path.join(folder, "static.txt")
    point = read_point(path)
    vdd = value(point, "v(vdd)", path)
    for node, what in (("v(xdll.line)", "the line output"), ("v(xdll.xmon.line)", "the copy's output")):
        if value(point, node, path) < vdd / 2:
            raise BenchError(f"{path}: {what} is low")
    for name in RAILS:
        held = value(point, rail(name), path)
        if abs(held - levels[name]) > 1e-4:
            raise BenchError(f"{path}: vdd_{name} at {held:.4f} V, not its loaded {levels[name]:.4f} V")
    figures = {f"static_{group}_ua": abs(value(point, gate(group), path)) * 1e6 for group in GATES}
    path = os.path.join(folder, "start.txt")
    point = read_point(path)
    vdd = value(point, "v(vdd)", path)
    for name in RAILS:
        figures[f"drop_{name}_rest_mv"] = (vdd - value(point, rail(name), path)) * 1e3
    return figures


def ripple_figures(folder, targets):
    path = os.path.join(folder, "ripple.txt")
    table = read_table(path)
    t = table["time"]
    stop = RIPPLE_START + RIPPLE_PERIOD
    if t[-1] < stop - 1e-12:
        raise BenchError(f"{path}: run ends before one whole ripple period")
    inside = (t >= RIPPLE_START) & (t <= stop)
    supply = column(table, "v(vdd)", path)[inside]
    if abs(np.ptp(supply) - RIPPLE_PP) > 0.02 * RIPPLE_PP:
        raise BenchError(f"{path}: {np.ptp(supply) * 1e3:.2f} mV pp on vdd, not {RIPPLE_PP * 1e3:g}")
    figures = {}
    for name in RAILS:
        current = abs(window_mean(t, column(table, f"@r.{STANDIN[name]}.rend1[i]", path), RIPPLE_START, stop))
        if abs(current / targets[name] - 1) > STANDIN_TOLERANCE:
            raise BenchError(f"{path}: the stand-in on vdd_{name} draws {current * 1e3:.3f} mA, "
                             f"the lines {targets[name] * 1e3:.3f} mA")
        pp = float(np.ptp(column(table, f"v(r{name})", path)[inside]))
        figures[f"ripple_{name}_mv_pp"] = pp * 1e3
    figures["ripple_line_rejection_db"] = 20 * np.log10(RIPPLE_PP / (figures["ripple_line_mv_pp"] * 1e-3))
    return figures


def corner_of_run(folder):
    """Process and whether the ripple runs, from signoff's environment, else from the deck."""
    process = os.environ.get("SIGNOFF_PROCESS")
    if process:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
            temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_PROCESS without SIGNOFF_VDD and SIGNOFF_TEMP") from None
        return process, is_typical(process, vdd, temp)
    process, vdd, temp = run_corner(os.path.join(folder, "run.sp"))
    return process, is_typical(process, vdd, temp)


def figures(folder, path=None):
    process, typical = corner_of_run(folder)
    expected = lock_code(process, path)
    used = read_raw(os.path.join(folder, "codes.raw"))
    if used != schedule(*expected, typical):
        raise BenchError(f"{folder}: the deck ran codes {used}, not those of {process} {expected}")
    counts = follower_widths(os.path.join(folder, "cells.spice"))
    result, levels = main_figures(folder, expected, counts)
    result.update(static_figures(folder, levels))
    ripple_file = os.path.join(folder, "ripple.txt")
    if typical:
        targets = read_raw(os.path.join(folder, "loaded.raw"))
        result.update(ripple_figures(folder, {name: targets[f"i{name}"] for name in RAILS}))
    elif os.path.exists(ripple_file):
        raise BenchError(f"{ripple_file}: a ripple run away from typical")
    result["code_coarse"], result["code_fine"] = expected
    return result


def main(argv):
    steps_of_deck = {"codes": codes, "first": first, "loaded": loaded}
    if len(argv) >= 2 and argv[1] in steps_of_deck:
        try:
            steps_of_deck[argv[1]](argv[2] if len(argv) > 2 else ".")
        except BenchError as error:
            print(f"linereg.py {argv[1]}: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) > 2:
        print("usage: linereg.py [FOLDER] | codes|first|loaded [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except BenchError as error:
        print(f"linereg.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
