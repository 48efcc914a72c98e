"""Supply ripple study: the pad edge's error for 20 mV pp of 10 MHz on vdd and vdd_dqs.

It runs as the command of the supply bench of bench/studies.toml (make supply), which sets
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD. The assembled
core (bench/supply.sp) holds the corner's lock code with static selects and the copy off, once
as built and once with the line blocks on vdd, the two side by side. After a lead-in without
ripple, the figure is the peak-to-peak over two ripple periods (200 ns) of each rising pad edge
less its rising ref_in edge. No mean is removed; the peak-to-peak does not depend on one.

The operating point has the lines static, so the followers carry only their bleeders and the
rails sit about 0.1 V above their loaded level. A short pilot without ripple measures the loaded
level, and the ripple run starts from it (.ic on the rails), so that the rails' fall at the
start does not kick the gate filters, which take a microsecond to recover.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from model import code_selects, lock_code, read_columns  # noqa: E402
from waves import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
STEP = 5e-12
RIPPLE_PP = 0.020
RIPPLE_HZ = 10e6
RIPPLE_PERIODS = 2
# The ripple starts after a lead-in of 32 periods without it, in which the lines fill and the
# rails, started at their pilot level, settle: in a run without the lead-in the pad edge was 20 ps
# off its later course at 11 ns and within 0.2 ps of it from 30 ns. Only pad edges in the ripple
# are judged.
LEAD_PERIODS = 32
# Pilot: six logic cycles at the power bench's step, the rails' level over the last two. The
# coarse rail, on the lightest load, is within 1 mV of its level after 24 periods.
PILOT_PERIODS = 48
PILOT_WINDOW = 16
PILOT_STEP = PERIOD / 50
RAILS = ("vdd_coarse", "vdd_line", "vdd_copy")
# gate filter node of each rail's followers
GATES = {"vdd_coarse": "gl", "vdd_line": "gl", "vdd_copy": "gc"}
# one pad edge a period; spacing outside this share of a period is a lost or extra edge
SPACING_TOLERANCE = 0.2


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff (make supply)")
    return value


# the core with the lines on vdd

def lines_on_vdd(text):
    """dll.spice with linereg removed and the line blocks on vdd."""
    body, removed = [], 0
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            body.append(line)
            continue
        words = line.split()
        if words and words[0].lower() == "xreg" and words[-1] == "linereg":
            removed += 1
            continue
        body.append(line)
    if removed != 1:
        raise MeasureError(f"dll.spice: expected one linereg instance, found {removed}")
    out, counts = [], {rail: 0 for rail in RAILS}
    for line in body:
        if not line.lstrip().startswith("*"):
            for rail in RAILS:
                line, n = re.subn(rf"(?<![\w.]){rail}(?![\w.])", "vdd", line)
                counts[rail] += n
        out.append(line)
    missing = [rail for rail, n in counts.items() if n == 0]
    if missing:
        raise MeasureError(f"dll.spice: no block on {', '.join(missing)}")
    return "\n".join(out) + "\n"


# measurement

def rising_edges(time, value, level):
    return waves.crossings(time, value, level, rising=True)


def pad_errors(time, ref, pad, level, start, period=PERIOD):
    """(times, errors) of the rising pad edges from `start` on, each less its rising ref_in edge.

    An error is the pad edge's delay after the ref_in edge a whole number of periods before it,
    folded into one period around the edges' circular mean, so a locked pad straddling the
    reference edge does not wrap. ref_in comes from a clean source, so which of its edges is
    taken only adds whole periods, which the folding removes."""
    time = np.asarray(time, float)
    reference, output = rising_edges(time, ref, level), rising_edges(time, pad, level)
    if reference.size < 2:
        raise MeasureError("ref_in has fewer than two rising edges")
    spacing = np.diff(reference)
    if np.any(np.abs(spacing - period) > SPACING_TOLERANCE * period):
        raise MeasureError("ref_in's rising edges are not one period apart")
    if np.count_nonzero(output >= start) < 2:
        raise MeasureError(f"dqs_pad has fewer than two rising edges after {start:.4g} s")
    if output[-1] < time[-1] - (1 + SPACING_TOLERANCE) * period:
        raise MeasureError(f"dqs_pad's last rising edge is at {output[-1]:.4g} s, before the run's last period")
    spacing = np.diff(output)
    bad = np.nonzero(np.abs(spacing - period) > SPACING_TOLERANCE * period)[0]
    if bad.size:
        raise MeasureError(f"dqs_pad lost or gained a rising edge near {output[bad[0]]:.4g} s")
    output = output[output >= start]
    before = np.searchsorted(reference, output, side="right") - 1
    if np.any(before < 0):
        raise MeasureError("a judged pad edge has no ref_in edge before it")
    delay = output - reference[before]
    centre = np.angle(np.mean(np.exp(2j * np.pi * delay / period))) * period / (2 * np.pi)
    errors = np.mod(delay - centre + period / 2, period) - period / 2 + centre
    return output, errors


def error_figures(times, errors, start, ripple_period=1 / RIPPLE_HZ, periods=RIPPLE_PERIODS, period=PERIOD):
    """Peak-to-peak over the ripple and in each of its periods from `start`, and the mean folded into one period, in ps."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if errors.size < 2 or times.shape != errors.shape:
        raise MeasureError("no pad edges to judge")
    figures = {"pp_ps": 1e12 * float(np.ptp(errors)), "mean_ps": 1e12 * float(waves.wrap(np.mean(errors), period)),
               "edges": int(errors.size)}
    for index in range(periods):
        inside = (times >= start + index * ripple_period) & (times < start + (index + 1) * ripple_period)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"ripple period {index + 1} holds fewer than two pad edges")
        figures[f"pp_period{index + 1}_ps"] = 1e12 * float(np.ptp(errors[inside]))
    return figures


def figure_line(key, variant, value):
    """'pp_ps' of variant 'vdd' prints as 'pp_vdd_ps = ...'; a count keeps no unit."""
    if key.endswith("_ps"):
        return f"{key[:-3]}_{variant}_ps = {value:.3f}"
    return f"{key}_{variant} = {value}"


def read_measures(text, names):
    """Values of ngspice .meas results in a log, by name.

    ngspice prints each result once after the run and once at the end. A measure that did not
    print, printed two values, or ran over an empty window (ngspice then prints 0 with its to=
    before its from=) fails."""
    number = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({number})(?:\s+from=\s*({number})\s+to=\s*({number}))?",
                           text, re.MULTILINE)
        if not found or len(set(found)) != 1:
            raise MeasureError(f"measure {name} did not run once (found {len(found)} results)")
        value, start, stop = found[0]
        if start and stop and float(stop) <= float(start):
            raise MeasureError(f"measure {name} ran over an empty window ({start} to {stop})")
        values[name] = float(value)
    return values


def read_waves(path):
    """time, ref_in and dqs_pad from the run's wrdata file (vector names, one time column)."""
    columns = read_columns(path)
    missing = [name for name in ("v(ref_in)", "v(dqs_pad)") if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return columns["time"], columns["v(ref_in)"], columns["v(dqs_pad)"]


# runs

def prepare(folder, dll_text, parameters, run_lines, codes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in (("header.spice", need("SIGNOFF_HEADER")), ("cells.spice", need("SIGNOFF_NETLIST"))):
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such file")
        shutil.copyfile(source, folder / name)
    deck = (ROOT / "bench" / "supply.sp").read_text().replace("{ROOT}", str(ROOT))
    (folder / "supply.sp").write_text(deck)
    (folder / "dll.spice").write_text(dll_text)
    (folder / "codes.spice").write_text(codes)
    lines = [".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())] + list(run_lines)
    (folder / "run.spice").write_text("\n".join(lines) + "\n")
    return folder


def run_ngspice(folder):
    """Run supply.sp in folder; return its log and CPU minutes."""
    folder = Path(folder)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "supply.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted", line)]
    if returncode or bad:
        raise MeasureError(f"{folder.name}: ngspice failed (exit {returncode}): {' | '.join(bad[:3])}")
    return text, (usage.ru_utime + usage.ru_stime) / 60


def pilot_lines(periods=PILOT_PERIODS, window=PILOT_WINDOW, period=PERIOD):
    """The pilot's measures: each rail's and each gate filter's mean over the last window."""
    start, stop = (periods - window) * period, periods * period
    nodes = list(RAILS) + sorted(set(GATES.values()))
    paths = {node: f"xdll.{node}" if node in RAILS else f"xdll.xreg.{node}" for node in nodes}
    lines = [f".save v({paths[node]})" for node in nodes]
    lines += [f".meas tran {node} avg v({paths[node]}) from={start:.6g} to={stop:.6g}" for node in nodes]
    return lines


def rail_starts(levels, vdd):
    """Each rail's settled level: the pilot's, raised by what its gate filter still lacked of vdd.

    The pilot starts from the operating point, and the rails' fall there pulls the gate filters a
    few millivolts low for a microsecond; settled, they sit at vdd, since no DC current flows."""
    return {rail: levels[rail] + vdd - levels[GATES[rail]] for rail in RAILS}


def run_with_linereg(folder, dll_text, vdd, codes, period=PERIOD):
    pilot = prepare(Path(folder) / "pilot", dll_text,
                    {"vdd": vdd, "period": period, "tstep": PILOT_STEP, "tstop": PILOT_PERIODS * period,
                     "ripple": 0, "fripple": RIPPLE_HZ, "tlead": 0}, pilot_lines(), codes)
    text, pilot_minutes = run_ngspice(pilot)
    levels = read_measures(text, list(RAILS) + sorted(set(GATES.values())))
    starts = rail_starts(levels, vdd)
    ic = [".ic " + " ".join(f"v(xdll.{rail})={starts[rail]:.6g}" for rail in RAILS)]
    main = prepare(Path(folder) / "ripple", dll_text, ripple_parameters(vdd, period), ic, codes)
    _, minutes = run_ngspice(main)
    return main, levels, starts, pilot_minutes + minutes


def run_on_vdd(folder, dll_text, vdd, codes, period=PERIOD):
    main = prepare(folder, lines_on_vdd(dll_text), ripple_parameters(vdd, period), [], codes)
    _, minutes = run_ngspice(main)
    return main, minutes


def ripple_parameters(vdd, period=PERIOD):
    lead = LEAD_PERIODS * period
    return {"vdd": vdd, "period": period, "tstep": STEP, "tstop": lead + RIPPLE_PERIODS / RIPPLE_HZ,
            "ripple": RIPPLE_PP, "fripple": RIPPLE_HZ, "tlead": lead}


def main():
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    coarse, fine = lock_code(corner)
    codes = code_selects(coarse, fine, vdd)
    dll_text = (ROOT / "spice" / "dll.spice").read_text()
    lines_on_vdd(dll_text)  # fails here, before any run, if the core has changed shape
    with ThreadPoolExecutor(max_workers=2) as pool:
        regulated = pool.submit(run_with_linereg, folder / "linereg", dll_text, vdd, codes)
        plain = pool.submit(run_on_vdd, folder / "vdd", dll_text, vdd, codes)
        main_folder, levels, starts, regulated_minutes = regulated.result()
        plain_folder, plain_minutes = plain.result()
    print(f"lock_coarse = {coarse}")
    print(f"lock_fine = {fine}")
    for rail in RAILS:
        print(f"pilot_{rail}_v = {levels[rail]:.5f}")
        print(f"start_{rail}_v = {starts[rail]:.5f}")
    for gate in sorted(set(GATES.values())):
        print(f"pilot_{gate}_drop_mv = {1e3 * (vdd - levels[gate]):.3f}")
    for name, run, minutes in (("linereg", main_folder, regulated_minutes), ("vdd", plain_folder, plain_minutes)):
        time, ref, pad = read_waves(run / "supply.txt")
        lead = LEAD_PERIODS * PERIOD
        times, errors = pad_errors(time, ref, pad, vdd / 2, lead)
        for key, value in error_figures(times, errors, lead).items():
            print(figure_line(key, name, value))
        print(f"cpu_{name}_min = {minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
