"""Duty cycle bench: the high time of DQS, the write clock and the nodes between the line and them.

It runs as the command of the duty bench of bench/studies.toml and bench/crossings.toml (make
duty), which set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD.
The assembled core (bench/duty.sp) holds a lock code with static selects and the copy off, its
rails started at their loaded levels. Over the last WINDOW_PERIODS periods each saved node's high
time is read at the node's own mid-swing, half-way between its lowest and highest level in the
window, as a share of its period. The bench also prints the core's supply power (vdd, without
the DQS driver's vdd_dqs), the delays from the line to the pads and to the replica's output,
the skew of clk_wr against dqs_pad, and ref_in to dqs_pad, the last two folded into one period.
"""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from loop import run_ngspice  # noqa: E402
from model import code_selects, lock_code, rail_starts, read_columns  # noqa: E402
from waves import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
STEP = 5e-12
RUN_PERIODS = 26
# 16 periods are two logic cycles, so the power window holds whole divider cycles.
WINDOW_PERIODS = 16
# The logic's bridges switch the selects with 150 ps edges; here they rise once, at the start.
SELECT_START = 100e-12
SELECT_EDGE = 150e-12
# One edge each way a period; spacing outside this share of a period is a lost or extra edge.
SPACING_TOLERANCE = 0.2
# A node that swings less than this is not switching.
MIN_SWING = 0.5
# Codes and rail start levels at the crossing corners, which the lock codes' file does not hold.
# ss, 1.71 V, -40 C: the closed loop's lock there and its vdd_line; vdd_coarse from the linereg
# bench at that corner (3 mV above vdd_line). ff, 1.71 V, 125 C: the closed loop's lock there;
# the rails from the linereg bench at that corner. vdd_copy is the copy's rest level with the
# copy off; it carries no node of the measured path.
CROSSING_CODES = {
    "ss_cold": {"coarse": 2, "fine": 9, "vcoarse0": 1.378, "vline0": 1.375, "vcopy0": 1.60},
    "ff_hot_low": {"coarse": 1, "fine": 13, "vcoarse0": 1.524, "vline0": 1.523, "vcopy0": 1.60},
}
RAIL_NODES = ("v(xdll.vdd_line)", "v(xdll.vdd_coarse)")
SUPPLY = "i(vcore)"
REFERENCE = "v(ref_in)"
# (figure, from, to): delays between like edges, each node read at its own mid-swing
DELAYS = (("line_to_dqs_pad", "v(xdll.line)", "v(dqs_pad)"),
          ("line_to_clk_wr", "v(xdll.line)", "v(clk_wr)"),
          ("line_to_fb", "v(xdll.line)", "v(xdll.fb)"))
OUTPUTS = ("v(dqs_pad)", "v(clk_wr)")


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff (make duty)")
    return value


# measurement

def window_of(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    return time[inside], value[inside]


def mid_swing(time, value, start, stop, min_swing=MIN_SWING):
    """Half-way between the node's lowest and highest level in the window, and its swing."""
    _, part = window_of(time, value, start, stop)
    low, high = float(np.min(part)), float(np.max(part))
    if high - low < min_swing:
        raise MeasureError(f"the node swings {high - low:.3f} V in the window, less than {min_swing} V")
    return (low + high) / 2, high - low


def high_share(time, value, level, start, stop, period=PERIOD):
    """Mean high time over the whole cycles in the window, as a percentage of their mean period.

    A cycle runs from one rising crossing of level to the next and holds exactly one falling
    crossing; rising edges not one period apart (within SPACING_TOLERANCE) are a lost or extra
    edge and fail, as do fewer than two whole cycles."""
    part_time, part = window_of(time, value, start, stop)
    rises = waves.crossings(part_time, part, level, rising=True)
    falls = waves.crossings(part_time, part, level, rising=False)
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges in the window, fewer than three")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing - period) > SPACING_TOLERANCE * period):
        raise MeasureError(f"rising edges not one period apart near {rises[np.argmax(np.abs(spacing - period))]:.4g} s")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if between.size != 1:
            raise MeasureError(f"{between.size} falling edges between the rising edges at {first:.4g} "
                               f"and {second:.4g} s")
        high.append(between[0] - first)
    return 100 * float(np.sum(high)) / float(rises[-1] - rises[0])


def edge_delay(time, source, target, levels, start, stop, rising, period=PERIOD):
    """Mean delay from each edge of source in the window to the first edge of target after it.

    Source and target are judged at their levels (a pair) and in the same direction. A target
    edge more than one period after its source edge is a lost edge and fails."""
    time = np.asarray(time, float)
    first = waves.crossings(time, source, levels[0], rising=rising)
    second = waves.crossings(time, target, levels[1], rising=rising)
    first = first[(first >= start) & (first <= stop - period)]
    if first.size < 2:
        raise MeasureError(f"{first.size} source edges in the window, fewer than two")
    index = np.searchsorted(second, first, side="right")
    if np.any(index >= second.size):
        raise MeasureError("a source edge has no target edge after it")
    delay = second[index] - first
    if np.any(delay > period):
        raise MeasureError(f"a target edge follows its source edge by {1e12 * float(np.max(delay)):.1f} ps, "
                           "more than a period")
    return float(np.mean(delay))


def folded_phase(time, reference, output, level, start, stop, period=PERIOD, rising=True):
    """Mean of each output edge less the like reference edge before it, folded into one period."""
    time = np.asarray(time, float)
    ref = waves.crossings(time, reference, level, rising=rising)
    out = waves.crossings(time, output, level, rising=rising)
    out = out[(out >= start) & (out <= stop)]
    if out.size < 2:
        raise MeasureError(f"{out.size} output edges in the window, fewer than two")
    before = np.searchsorted(ref, out, side="right") - 1
    if np.any(before < 0):
        raise MeasureError("an output edge has no reference edge before it")
    delay = out - ref[before]
    centre = np.angle(np.mean(np.exp(2j * np.pi * delay / period))) * period / (2 * np.pi)
    return float(waves.wrap(centre, period))


def worst_duty(shares):
    """The share further from 50%, with its sign kept."""
    if not shares:
        raise MeasureError("no duty figures to judge")
    return max(shares, key=lambda share: abs(share - 50))


def drift(time, value, start, stop):
    """Mean over the window's second half less that over its first half."""
    middle = (start + stop) / 2
    _, first = window_of(time, value, start, middle)
    _, second = window_of(time, value, middle, stop)
    return float(np.mean(second) - np.mean(first))


def node_name(vector):
    """'v(xdll.xdqs.s1)' prints as 'xdqs_s1'."""
    match = re.fullmatch(r"v\((?:xdll\.)?([\w.]+)\)", vector)
    if not match:
        raise MeasureError(f"{vector}: not a node voltage")
    return match.group(1).replace(".", "_")


def figures(columns, vdd, period=PERIOD, run_periods=RUN_PERIODS, window_periods=WINDOW_PERIODS):
    """Every printed figure of one run, by name."""
    needed = [REFERENCE, SUPPLY, *RAIL_NODES, *OUTPUTS] + [node for _, a, b in DELAYS for node in (a, b)]
    missing = sorted(set(name for name in needed if name not in columns))
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)}")
    time = columns["time"]
    stop = run_periods * period
    start = stop - window_periods * period
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the window's end at {stop:.4g} s")
    stop = min(stop, float(time[-1]))
    result = {}
    nodes = [name for name in columns if name.startswith("v(") and name != REFERENCE and name not in RAIL_NODES]
    for name in nodes:
        level, swing = mid_swing(time, columns[name], start, stop)
        key = node_name(name)
        result[f"{key}_high_pct"] = high_share(time, columns[name], level, start, stop, period)
        result[f"{key}_mid_v"] = level
        result[f"{key}_swing_v"] = swing
    result["duty_pct"] = worst_duty([result[f"{node_name(name)}_high_pct"] for name in OUTPUTS])
    for key, source, target in DELAYS:
        levels = (result[f"{node_name(source)}_mid_v"], result[f"{node_name(target)}_mid_v"])
        for rising, edge in ((True, "rise"), (False, "fall")):
            result[f"{key}_{edge}_ps"] = 1e12 * edge_delay(time, columns[source], columns[target], levels,
                                                           start, stop, rising, period)
    for rising, edge in ((True, "rise"), (False, "fall")):
        result[f"skew_clk_wr_{edge}_ps"] = 1e12 * folded_phase(time, columns["v(dqs_pad)"], columns["v(clk_wr)"],
                                                               vdd / 2, start, stop, period, rising)
    result["ref_in_to_dqs_pad_folded_ps"] = 1e12 * folded_phase(time, columns[REFERENCE], columns["v(dqs_pad)"],
                                                                vdd / 2, start, stop, period)
    result["power_core_mw"] = 1e3 * waves.mean_power(time, columns[SUPPLY], vdd, start, stop)
    for name in RAIL_NODES:
        _, part = window_of(time, columns[name], start, stop)
        result[f"{node_name(name)}_v"] = float(np.mean(part))
        result[f"{node_name(name)}_drift_mv"] = 1e3 * drift(time, columns[name], start, stop)
    return result


# run

def corner_setup(corner):
    """(coarse, fine, rail start parameters) of a corner."""
    if corner in CROSSING_CODES:
        entry = CROSSING_CODES[corner]
        return entry["coarse"], entry["fine"], {key: entry[key] for key in ("vcoarse0", "vline0", "vcopy0")}
    coarse, fine = lock_code(corner)
    return coarse, fine, rail_starts(corner)


def ramped_selects(codes):
    """code_selects' static sources, each rising from 0 to its level with the logic's edge."""
    lines = []
    for line in codes.splitlines():
        name, node, ground, level = line.split()
        if float(level) > 0:
            level = (f"pwl(0 0 {SELECT_START:.6g} 0 {SELECT_START + SELECT_EDGE:.6g} {level})")
        lines.append(f"{name} {node} {ground} {level}")
    return "\n".join(lines) + "\n"


def run(folder, vdd, coarse, fine, rails):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in (("header.spice", need("SIGNOFF_HEADER")), ("cells.spice", need("SIGNOFF_NETLIST"))):
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such file")
        shutil.copyfile(source, folder / name)
    deck = (ROOT / "bench" / "duty.sp").read_text().replace("{ROOT}", str(ROOT))
    (folder / "duty.sp").write_text(deck)
    (folder / "codes.spice").write_text(ramped_selects(code_selects(coarse, fine, vdd)))
    parameters = {"vdd": vdd, "period": PERIOD, "tstep": STEP, "tstop": RUN_PERIODS * PERIOD} | rails
    line = ".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    (folder / "run.spice").write_text(line + "\n")
    cpu_minutes, _ = run_ngspice(folder, "duty.sp")
    return read_columns(folder / "duty.txt"), cpu_minutes


def print_figures(result):
    for key, value in result.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) and math.isfinite(value) else f"{key} = {value}")


def main():
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    coarse, fine, rails = corner_setup(corner)
    columns, minutes = run(folder / "duty", vdd, coarse, fine, rails)
    print(f"code_coarse = {coarse}")
    print(f"code_fine = {fine}")
    print_figures(figures(columns, vdd))
    print(f"cpu_min = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
