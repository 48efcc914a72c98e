"""Static phase error breakdown: run bench/breakdown.sp at one corner and split the pad's error.

At fixed codes the pad error ref_in to dqs_pad is the sum, modulo a period, of three edge
differences read in one run: the DQS driver against the replica's clk_driver (driver), the
reference path ref_in to ck against the replica's receiver path from its 100 fF node to fb
(replica), and fb against ck at the detector pins (skew). In lock the skew is the detector's
offset plus the distance of the frozen code from the balance between its two codes
(quantisation). The offset is found by moving the period at fixed codes.

It runs as a command bench through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD. --hierarchy names the folder of replica,
mondet and dll (default spice/), for a variant of those levels.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402
from model import lock_code  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
# the loop deck's step, 5 ps
STEPS_PER_PERIOD = 250
SETTLE_CYCLES = 6
MEASURE_CYCLES = 8
SWEEP = 15e-12
BISECTIONS = 8
FINE_CODES = 19
NODES = ("v(ref_in)", "v(xdll.rxo)", "v(xdll.ck)", "v(xdll.line)", "v(dqs_pad)", "v(clk_wr)",
         "v(xdll.xrep.pad)", "v(xdll.xrep.rxo)", "v(xdll.fb)", "v(xdll.xpd.hold)")


# files

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0] or lines[0][0] != "time":
        raise MeasureError(f"{path}: no vector names or too few rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}")
    return table[name]


# edges

def path_delays(source, target, start, stop):
    """For each source edge in [start, stop], the delay to the first target edge after it."""
    source, target = np.asarray(source, float), np.asarray(target, float)
    chosen = source[(source >= start) & (source <= stop)]
    if chosen.size == 0:
        raise MeasureError(f"no source edge between {start:.4g} s and {stop:.4g} s")
    delays = []
    for edge in chosen:
        after = target[target > edge]
        if after.size == 0:
            raise MeasureError(f"no target edge after the source edge at {edge:.4g} s")
        delays.append(after[0] - edge)
    return np.array(delays)


def rise_time(time, value, vdd, start, stop):
    """Mean 10 to 90% rise time of the edges that start in [start, stop]."""
    low = waves.crossings(time, value, 0.1 * vdd)
    high = waves.crossings(time, value, 0.9 * vdd)
    return float(np.mean(path_delays(low, high, start, stop)))


def path_terms(table, period, vdd, start, stop):
    """Edge differences of one fixed-code run, in seconds, over the ref_in edges in [start, stop]."""
    time = column(table, "time")
    edges = {name: waves.crossings(time, column(table, name), vdd / 2) for name in NODES[:-1]}
    ref, pad = edges["v(ref_in)"], edges["v(dqs_pad)"]
    ck, fb = edges["v(xdll.ck)"], edges["v(xdll.fb)"]
    replica_pad, replica_rxo = edges["v(xdll.xrep.pad)"], edges["v(xdll.xrep.rxo)"]

    # ck edges that belong to the chosen ref_in edges
    ck_start = start + np.min(path_delays(ref, ck, start, stop))
    ck_stop = stop + np.max(path_delays(ref, ck, start, stop))
    errors = waves.edge_errors(ref, pad, period, start, stop)
    terms = {
        "pad_error": float(np.mean(errors)),
        "pad_spread": float(np.ptp(errors)),
        "driver": float(np.mean(waves.edge_errors(replica_pad, pad, period, start, stop))),
        "rx_real": float(np.mean(path_delays(ref, edges["v(xdll.rxo)"], start, stop))),
        "rxbuf_real": float(np.mean(path_delays(edges["v(xdll.rxo)"], ck, start, stop))),
        "rx_copy": float(np.mean(path_delays(replica_pad, replica_rxo, start, stop))),
        "rxbuf_copy": float(np.mean(path_delays(replica_rxo, fb, start, stop))),
        "skew": float(np.mean(waves.edge_errors(ck, fb, period, ck_start, ck_stop))),
        "wr_skew": float(np.mean(waves.edge_errors(pad, edges["v(clk_wr)"], period, start, stop))),
        "ref_edge": rise_time(time, column(table, "v(ref_in)"), vdd, start, stop),
        "replica_edge": rise_time(time, column(table, "v(xdll.xrep.pad)"), vdd, start, stop),
    }
    terms["replica"] = (terms["rx_real"] + terms["rxbuf_real"]) - (terms["rx_copy"] + terms["rxbuf_copy"])
    total = terms["driver"] + terms["replica"] + terms["skew"]
    terms["closure"] = float(waves.wrap(terms["pad_error"] - total, period))
    return terms


def clock_edges(table, vdd):
    return waves.crossings(column(table, "time"), column(table, "v(xdll.ck)"), vdd / 2)


def decision(table, period, vdd, edge=-1):
    """The detector's latched decision (True = early) after one clock edge, by index, default the last one read."""
    time = column(table, "time")
    reads = clock_edges(table, vdd) + 0.45 * period
    reads = reads[reads <= time[-1]]
    if reads.size == 0 or not -reads.size <= edge < reads.size:
        raise MeasureError(f"no detector decision {edge} in the run")
    level = float(np.interp(reads[edge], time, column(table, "v(xdll.xpd.hold)")))
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise MeasureError(f"the detector latch sits at {level:.3g} V when read")
    return level > vdd / 2


def edge_skew(table, period, vdd, edge=-1):
    """fb against one ck edge at the detector pins, by index, in seconds (positive: fb late)."""
    clock = clock_edges(table, vdd)
    if not -clock.size <= edge < clock.size:
        raise MeasureError(f"no clock edge {edge} in the run")
    feedback = waves.crossings(column(table, "time"), column(table, "v(xdll.fb)"), vdd / 2)
    chosen = clock[edge]
    return float(waves.edge_errors([chosen], feedback, period, chosen, chosen)[0])


def detector_offset(points):
    """Offset and spread from (skew, early) pairs: the skew midway between the latest early and the earliest late.

    The detector's hysteresis and the divider's ripple on ck can let the two sides overlap by a
    picosecond near the turn, so the spread is the gap or the overlap, whichever there is. Early
    decisions must still sit at smaller skews than late ones on average."""
    early = [skew for skew, is_early in points if is_early]
    late = [skew for skew, is_early in points if not is_early]
    if not early or not late:
        raise MeasureError("the period sweep found no decision of one side")
    if np.mean(early) >= np.mean(late):
        raise MeasureError(f"early decisions sit at larger skews ({np.mean(early):.4g} s) than late ones ({np.mean(late):.4g} s)")
    return (max(early) + min(late)) / 2, abs(min(late) - max(early))


def lock_pair(codes):
    """The pair (L, L + 1) at which the decision turns from early to late, from {code: (skew, early)}."""
    ordered = sorted(codes)
    if len(ordered) < 2 or ordered != list(range(ordered[0], ordered[-1] + 1)):
        raise MeasureError(f"codes {ordered} are not a run of two or more")
    skews = [codes[code][0] for code in ordered]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError(f"the skew does not grow with the fine code: {skews}")
    turns = [code for code, after in zip(ordered, ordered[1:]) if codes[code][1] and not codes[after][1]]
    others = [code for code, after in zip(ordered, ordered[1:]) if codes[code][1] != codes[after][1]]
    if len(turns) != 1 or len(others) != 1:
        raise MeasureError("the decision does not turn once from early to late over the codes run")
    return turns[0], turns[0] + 1


def breakdown(runs, offset):
    """The pad error of each code as quantisation, replica, driver and detector offset, in seconds.

    runs maps a code to its path_terms; residual is what the four terms leave of the pad error."""
    result = {}
    for code, terms in runs.items():
        quantisation = terms["skew"] - offset
        result[code] = {
            "pad_error": terms["pad_error"],
            "quantisation": quantisation,
            "replica": terms["replica"],
            "driver": terms["driver"],
            "offset": offset,
            "residual": terms["pad_error"] - (quantisation + terms["replica"] + terms["driver"] + offset),
        }
    return result


# run

def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def write_deck(folder, hierarchy, coarse, fine):
    deck = (ROOT / "bench" / "breakdown.sp").read_text().replace("{HIERARCHY}", str(hierarchy))
    (folder / "breakdown.sp").write_text(deck)
    params = {"period": PERIOD, "tstep": PERIOD / STEPS_PER_PERIOD, "settle_cycles": SETTLE_CYCLES,
              "measure_cycles": MEASURE_CYCLES, "sweep": SWEEP, "bisections": BISECTIONS,
              "coarse_code": coarse, "fine_code": fine}
    text = "".join(f".param {name}={value:.6g}\n.csparam {name}={{{name}}}\n" for name, value in params.items())
    (folder / "run.spice").write_text(text)
    for name, source in (("header.spice", need("SIGNOFF_HEADER")), ("cells.spice", need("SIGNOFF_NETLIST"))):
        target = folder / name
        if target.resolve() != Path(source).resolve():
            shutil.copyfile(source, target)


def run_ngspice(folder):
    for stale in folder.glob("*.txt"):
        stale.unlink()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|breakdown_sweep", line)]
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed (exit {done.returncode}): {' | '.join(bad[:3])}")


def measure(folder, vdd, frozen):
    start, stop = (SETTLE_CYCLES + 0.5) * PERIOD, (SETTLE_CYCLES + MEASURE_CYCLES + 0.5) * PERIOD
    runs, decisions = {}, {}
    for path in sorted(folder.glob("code*_copy_idle.txt")):
        code = int(re.match(r"code(\d+)_", path.name).group(1))
        table = read_table(path)
        runs[code] = path_terms(table, PERIOD, vdd, start, stop)
        decisions[code] = (runs[code]["skew"], decision(table, PERIOD, vdd))
    if frozen not in runs:
        raise MeasureError(f"no run at the lock code {frozen}")
    low, high = lock_pair(decisions)

    sweep = sorted(folder.glob("sweep*.txt"), key=lambda path: int(path.stem[5:]))
    if len(sweep) != BISECTIONS + 2:
        raise MeasureError(f"{len(sweep)} period sweep runs, expected {BISECTIONS + 2}")
    # the deck decides on clock edge SETTLE_CYCLES + 2, counted from one
    points = []
    for path in sweep:
        table = read_table(path)
        period = float(np.median(np.diff(waves.crossings(column(table, "time"), column(table, "v(ref_in)"), vdd / 2))))
        points.append((edge_skew(table, period, vdd, SETTLE_CYCLES + 1), decision(table, period, vdd, SETTLE_CYCLES + 1)))
    offset, spread = detector_offset(points)

    running = path_terms(read_table(folder / f"code{frozen}_copy_running.txt"), PERIOD, vdd, start, stop)
    parts = breakdown({low: runs[low], high: runs[high]}, offset)
    fraction = (offset - runs[low]["skew"]) / (runs[high]["skew"] - runs[low]["skew"])
    if not 0 <= fraction <= 1:
        raise MeasureError(f"the detector offset lies outside the skews of codes {low} and {high}")

    def between(name):
        return runs[low][name] + fraction * (runs[high][name] - runs[low][name])

    figures = {
        "early_code": low,
        "late_code": high,
        "lock_code": frozen,
        "lock_in_pair": int(frozen in (low, high)),
        "balance_code": low + fraction,
        "step_ps": (runs[high]["pad_error"] - runs[low]["pad_error"]) * 1e12,
        "balance_error_ps": between("pad_error") * 1e12,
        "detector_offset_ps": offset * 1e12,
        "detector_spread_ps": spread * 1e12,
        "copy_shift_ps": (running["pad_error"] - runs[frozen]["pad_error"]) * 1e12,
        "copy_skew_shift_ps": (running["skew"] - runs[frozen]["skew"]) * 1e12,
    }
    for side, code in (("early", low), ("late", high)):
        for name in ("pad_error", "quantisation", "replica", "driver", "residual"):
            figures[f"{name}_{side}_ps"] = parts[code][name] * 1e12
        terms = runs[code]
        for name in ("rx_real", "rx_copy", "rxbuf_real", "rxbuf_copy", "skew", "wr_skew", "pad_spread",
                     "ref_edge", "replica_edge"):
            figures[f"{name}_{side}_ps"] = terms[name] * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--hierarchy", default=str(ROOT / "spice"), help="folder of replica, mondet and dll")
    arguments = parser.parse_args(argv)
    hierarchy = Path(arguments.hierarchy).resolve()
    for name in ("replica", "mondet", "dll"):
        if not (hierarchy / f"{name}.spice").is_file():
            raise MeasureError(f"{hierarchy}: no {name}.spice")
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    coarse, fine = lock_code(corner)
    write_deck(folder, hierarchy, coarse, fine)
    run_ngspice(folder)
    figures = measure(folder, vdd, fine)
    print(f"breakdown at {corner}: loop dll at coarse code {coarse}, fine codes {fine - 2} to {fine + 2}, "
          f"no logic; transistor schematics with estimated wire loads, levels above the leaves from {hierarchy}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"breakdown bench error: {error}", file=sys.stderr)
        sys.exit(1)
