"""Real-number model bench: the block tables at one corner, then lock from reset at 533 and 800 MHz.

It runs as the command of signoff's model bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP. The loop bench calls agreement()
after its transistor run, with the same decks at its own corner.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "tables"

# Tables are measured at 800 MHz with a 5 ps step, as the loop bench's. At 10 ps the
# coarse taps came out up to 8 ps late at ff against a 2.5 ps step.
PERIOD_PS = 1250.0
TABLE_STEP_PS = 5.0
COARSE_CODES = 26
FINE_CODES = 19
LOOP_LOW, LOOP_HIGH = 3, 15
LOGIC_DIVIDE = 8
# a carry moves the coarse code by one and the fine code by ten
FINE_PER_COARSE = 10

# fine code to (b, c): code = 2b + 5c - 4, swa one-hot at c, swb one-hot at b + c
FINE_PATHS = [(2, 0), (0, 1), (3, 0), (1, 1), (4, 0), (2, 1), (0, 2), (3, 1), (1, 2), (4, 1),
              (2, 2), (0, 3), (3, 2), (1, 3), (4, 2), (2, 3), (0, 4), (3, 3), (1, 4)]

# core deck: code 0 for three reference edges, then a middle code just above the lock code,
# then the top code. The coarse line has a rail of its own whose level falls as more stages
# run, so each code is read from taps at a code near it: codes up to the middle one at the
# middle code, the codes above from the top code's stages. Each code holds four periods
# before its taps are read, for the rail to follow the new load.
# Code 0 holds for five reference edges and is read on the last two: the coarse line's dummy
# starts from rest and fills over the first two periods, while vdd_coarse recovers.
CORE_CODE0_EDGES = 5
CORE_MID_SWITCH_PERIODS = 5.9
CORE_TOP_SWITCH_PERIODS = 13.9
CORE_MID_EDGE = 10
CORE_TOP_EDGE = 18
CORE_PERIODS = 25
# code 0's delay on edges 2 and 3 must agree within this
CODE0_AGREE_PS = 4.0

# fine deck: the first code for a lead-in while vdd_line settles from the lines' start (it
# overshoots by about 40 mV while the first waves fill the cell and comes back with a time
# constant of about 2.3 periods), then FINE_READ_AFTER + 4 periods a code, read FINE_READ_AFTER
# periods after the change. A change that swallows a wave lifts vdd_line by about 10 mV for want
# of that wave's current, which put the cell 10 to 20 ps early two periods later. At tt, read
# four periods after the change and after a lead-in of six, each code came within 0.16 ps of its
# reading seven periods after the change and after a lead-in of twelve (the same waves); at ss
# four periods left codes 6, 8 and 10 up to 0.85 ps early, so ss reads six periods after.
# Selects switch this long before the code's first edge.
FINE_LEAD_PERIODS = 6
FINE_READ_AFTER = 4
FINE_READ_AFTER_CORNER = {"ss": 6}
FINE_PERIODS = FINE_READ_AFTER + 4
FINE_SETTLE_PS = 380.0
FINE_TAIL_PS = 3000.0
FINE_ALL = tuple(range(FINE_CODES))
# The fine table comes from two decks side by side, each about half the sweep. The second
# starts at code 9, the first's last code, so that code 9 precedes code 10 as in one sweep; its
# reading of code 9 less the first's is reported as the overlap.
FINE_PARTS = (tuple(range(10)), tuple(range(9, FINE_CODES)))

# detector deck
BBPD_STEP_PS = 1.0
BBPD_RANGE_PS = 10.0
BBPD_LEAD = 4
BBPD_PROBE_PERIODS = 4

# assembled-core deck: a 5 ps step, as the other table decks and the loop deck (a 2.5 ps step took
# twice the time and put the fixed delays up to 0.5 ps earlier); a settling time; a window of
# half the divider's eight states. Eight periods to settle and a window of four, in place of
# twelve and eight, moved the fixed delays by 0.05 ps or less at tt (the same waves); after six,
# vdd_line still moved 0.57 mV across the window at ss.
DLL_STEP_PS = 5.0
DLL_SETTLE_PERIODS = 8
DLL_PERIODS = 4
# bound on the fine cell's delay (2.7 ns at its top code at ss on vdd_line)
FINE_LONGEST_PS = 3200.0
# The rails start at their loaded levels at the lock code (lock_codes.toml) rather than at the
# idle operating point, from which vdd_line takes about 20 periods to settle and vdd_coarse, at
# a few stages' current, longer. From the start level vdd_line still overshoots by about 40 mV
# while the first waves fill the lines, hence the settling time. Over the assembled core's
# window each may move this much: 1.5 mV over eight periods, as a rate.
RAIL_DRIFT_LIMIT_MV = 1.5 * DLL_PERIODS / 8
RAILS = ("vdd_coarse", "vdd_line", "vdd_copy")
LOCK_CODES = ROOT / "tests" / "cases" / "lock_codes.toml"

# The table decks run below the loop's priority. In CI they share the cores with the loop
# transients, which set the run's length.
DECK_NICE = 10

# model runs
LOCK_LIMIT_CYCLES = 2048
AGREEMENT_LIMIT_PCT = 20.0
# The agreement's figure when the model freezes at another lock pair than the transistors, or
# at none; the model runs this many logic cycles past the transistor run to find its pair.
PAIR_MISMATCH_PCT = 100.0
MODEL_EXTRA_CYCLES = 24

# table file: delays in ps, "_rise" for the edge that a rising ref_in edge makes
TABLE_SCALARS = ["rx_rise", "rx_fall", "finebuf_rise", "finebuf_fall", "dqs_rise", "dqs_fall",
                 "clk_wr_rise", "clk_wr_fall", "replica_rise", "replica_fall",
                 "mon_finebuf_rise", "mon_finebuf_fall", "mon_replica_rise", "mon_replica_fall",
                 "logic_rise", "logic_fall", "capture_edge", "capture_rise", "capture_fall",
                 "bbpd_sense", "bbpd_stuck", "bbpd_offset", "bbpd_window", "bbpd_decide", "bbpd_capture"]
TABLE_ARRAYS = {"coarse_rise": COARSE_CODES, "coarse_fall": COARSE_CODES,
                "fine_rise": FINE_CODES, "fine_fall": FINE_CODES}


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff (make model)")
    return value


# ngspice runs

def prepare_folder(folder, header, netlist):
    """A run folder with its own copies of the corner's header and cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in (("header.spice", header), ("cells.spice", netlist)):
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such file")
        target = folder / name
        if target.resolve() != Path(source).resolve():
            shutil.copyfile(source, target)
    return folder


def run_deck(folder, name, parameters, extra=None):
    """Run bench/tables/NAME.sp in folder with .param lines; return its CPU minutes."""
    folder = Path(folder)
    deck = (DECKS / f"{name}.sp").read_text().replace("{ROOT}", str(ROOT))
    (folder / f"{name}.sp").write_text(deck)
    (folder / "run.spice").write_text(".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()) + "\n")
    for file_name, text in (extra or {}).items():
        (folder / file_name).write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["nice", "-n", str(DECK_NICE), "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|bbpd_probe_failed", line)]
    if process.returncode or bad:
        raise MeasureError(f"ngspice {name}.sp failed (exit {process.returncode}): {' | '.join(bad[:3])}")
    return (usage.ru_utime + usage.ru_stime) / 60


def read_columns(path):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: not a numeric table ({error})") from None
    if not names or names[0] != "time" or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: expected a header of vector names over {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


class Edges:
    """Rising and falling vdd/2 crossings of the vectors of one run, in ps."""

    def __init__(self, columns, vdd):
        self.columns, self.vdd = columns, vdd
        self.time = columns["time"]

    def __call__(self, name, rising):
        if name not in self.columns:
            raise MeasureError(f"no vector {name} in the run")
        return waves.crossings(self.time, self.columns[name], self.vdd / 2, rising) * 1e12


def next_edge(edges, after, within, what):
    """The first edge later than `after` by no more than `within` ps."""
    later = edges[(edges > after) & (edges <= after + within)]
    if later.size == 0:
        raise MeasureError(f"no {what} edge within {within:.0f} ps after {after:.0f} ps")
    return float(later[0])


def last_edge(edges, before, within, what):
    """The last edge earlier than `before` by no more than `within` ps."""
    earlier = edges[(edges < before) & (edges >= before - within)]
    if earlier.size == 0:
        raise MeasureError(f"no {what} edge within {within:.0f} ps before {before:.0f} ps")
    return float(earlier[-1])


# core deck: receiver, coarse taps, output and monitor paths, divider

def core_tables(edges, mid, period=PERIOD_PS):
    """Receiver, coarse, output path, monitor path and divider delays from the core deck's edges.

    Reference edge n (from 1) comes at n periods; code 0 holds for edges 1 to 5, code mid from
    edge 6 and the top code from edge 14. Code 0 is read on edges 4 and 5, which must agree,
    codes 1 to mid from the taps of the stages that edge 10 runs through at code mid, and the
    codes above mid from edge 18's taps at the top code, added to code mid's delay. The fixed
    paths are averaged over those four edges."""
    half = period / 2
    table = {}
    if not 1 <= mid < COARSE_CODES:
        raise MeasureError(f"core deck: middle code {mid} outside 1 to {COARSE_CODES - 1}")
    ref = {True: edges("v(ref_in)", True), False: edges("v(ref_in)", False)}
    ck = {True: edges("v(ck)", True), False: edges("v(ck)", False)}
    if ref[True].size < CORE_PERIODS - 2:
        raise MeasureError(f"core deck: {ref[True].size} reference edges, expected {CORE_PERIODS - 1}")

    # receiver, every edge but the first
    for rising, name in ((True, "rx_rise"), (False, "rx_fall")):
        delays = [next_edge(ck[rising], t, half, "ck") - t for t in ref[rising][1:]]
        table[name] = float(np.mean(delays))
        table[name + "_spread"] = float(np.ptp(delays))

    # coarse line: code 0 at edges 4 and 5, code mid at edge 10, top code at edge 18
    mid_switch, top_switch = CORE_MID_SWITCH_PERIODS * period, CORE_TOP_SWITCH_PERIODS * period
    code0 = [t for t in ck[True][CORE_CODE0_EDGES - 2:CORE_CODE0_EDGES] if t < mid_switch]
    reads = [t for t in ck[True][[CORE_MID_EDGE - 1, CORE_TOP_EDGE - 1]]] if ck[True].size >= CORE_TOP_EDGE else []
    if len(code0) != 2 or len(reads) != 2 or not (mid_switch + period < reads[0] < top_switch - period < reads[1]):
        raise MeasureError("core deck: ck edges do not match the code schedule")
    taps = [f"v(xcoarse.s{k})" for k in range(COARSE_CODES - 1)] + ["v(cout)"]
    clean = []
    for rising, suffix in ((True, "rise"), (False, "fall")):
        # the ck rising edge makes a falling wave down the line
        wave = not rising
        start0 = code0 if rising else [next_edge(ck[False], t, period, "ck") for t in code0]
        cout0 = [next_edge(edges("v(cout)", wave), t, half, "cout") for t in start0]
        # vdd_coarse creeps toward code 0's light-load level, about 1 ps of the two stages' delay a period
        if abs(cout0[1] - cout0[0] - (start0[1] - start0[0])) > CODE0_AGREE_PS:
            raise MeasureError(f"core deck: code 0 {suffix} delay not settled ({cout0[0] - start0[0]:.1f}, {cout0[1] - start0[1]:.1f} ps)")
        runs = []
        for code, read in ((mid, reads[0]), (COARSE_CODES - 1, reads[1])):
            # the wave enters at stage 25 - code and passes the taps from there to cout
            begin = read if rising else next_edge(ck[False], read, period, "ck")
            first = COARSE_CODES - 1 - code
            times, last = {}, begin
            for index in range(first, COARSE_CODES):
                last = next_edge(edges(taps[index], wave), last, half, taps[index])
                times[index] = last
            entry = times[first] - begin
            runs.append({k: entry + times[COARSE_CODES - 1] - times[COARSE_CODES - 1 - k] for k in range(1, code + 1)})
            clean.append((rising, begin, times[COARSE_CODES - 1]))
        at_mid, at_top = runs
        delays = [cout0[1] - start0[1]] + [at_mid[k] if k <= mid else at_mid[mid] + at_top[k] - at_top[mid]
                                           for k in range(1, COARSE_CODES)]
        table[f"coarse_{suffix}"] = delays
        clean += [(rising, start, cout) for start, cout in zip(start0, cout0)]

    # output and monitor paths from the clean cout edges
    paths = [("v(cout)", "v(fout)", None, False), ("v(fout)", "v(line)", "finebuf", True),
             ("v(line)", "v(dqs_pad)", "dqs", False), ("v(line)", "v(clk_wr)", "clk_wr", False),
             ("v(line)", "v(fb)", "replica", False), ("v(cout)", "v(mfout)", None, False),
             ("v(mfout)", "v(mline)", "mon_finebuf", True), ("v(mline)", "v(mfb)", "mon_replica", False)]
    for rising, _, cout in clean:
        suffix = "rise" if rising else "fall"
        # polarity of each node for this reference edge: cout and fout fall, line and after rise
        level = {"v(cout)": not rising, "v(fout)": not rising, "v(mfout)": not rising}
        times = {"v(cout)": cout}
        for source, target, name, inverts in paths:
            level[target] = (not level[source]) if inverts else level[source]
            times[target] = next_edge(edges(target, level[target]), times[source], half, target)
            if name:
                table.setdefault(f"{name}_{suffix}_list", []).append(times[target] - times[source])
    for key in [key for key in table if key.endswith("_list")]:
        values = table.pop(key)
        table[key[:-5]] = float(np.mean(values))
        table[key[:-5] + "_spread"] = float(np.ptp(values))

    # divider: the last whole logic cycle of the run; clk_capture's edge counts from clk_logic's
    logic_rise = edges("v(clk_logic)", True)
    logic_fall = edges("v(clk_logic)", False)
    capture_rise = edges("v(clk_capture)", True)
    capture_fall = edges("v(clk_capture)", False)
    if min(logic_rise.size, logic_fall.size, capture_rise.size, capture_fall.size) < 1:
        raise MeasureError("core deck: the divider made no whole logic cycle")
    table["logic_rise"] = logic_rise[-1] - last_edge(ck[True], logic_rise[-1], half, "ck")
    table["logic_fall"] = logic_fall[-1] - last_edge(ck[True], logic_fall[-1], half, "ck")
    table["capture_rise"] = capture_rise[-1] - last_edge(ck[False], capture_rise[-1], half, "ck")
    table["capture_fall"] = capture_fall[-1] - last_edge(ck[True], capture_fall[-1], half, "ck")
    before = logic_rise[logic_rise < capture_rise[-1]]
    if before.size == 0:
        raise MeasureError("core deck: no clk_logic edge before clk_capture")
    edge0 = int(np.searchsorted(ck[True], last_edge(ck[True], before[-1], half, "ck")))
    capture = int(np.searchsorted(ck[False], last_edge(ck[False], capture_rise[-1], half, "ck")))
    table["capture_edge"] = float((capture - edge0) % LOGIC_DIVIDE)
    table["ref_first"] = float(ref[True][0])
    return table


def core_selects(mid, vdd, period=PERIOD_PS):
    """Coarse select sources of the core deck: code 0, then mid, then the top code, 150 ps edges."""
    times = [CORE_MID_SWITCH_PERIODS * period * 1e-12, CORE_TOP_SWITCH_PERIODS * period * 1e-12]
    spans = {0: (None, times[0]), mid: (times[0], times[1]), COARSE_CODES - 1: (times[1], None)}
    if mid == COARSE_CODES - 1:
        spans[mid] = (times[0], None)
    lines = []
    for k in range(COARSE_CODES):
        if k not in spans:
            lines.append(f"vsel{k} sel{k} 0 0")
            continue
        on, off = spans[k]
        points = [(0.0, on is None)]
        if on is not None:
            points += [(on, False), (on + 150e-12, True)]
        if off is not None:
            points += [(off, True), (off + 150e-12, False)]
        lines.append(f"vsel{k} sel{k} 0 pwl(" + " ".join(f"{t:.6g} {vdd if high else 0}" for t, high in points) + ")")
    return "\n".join(lines) + "\n"


def measure_core(folder, vdd, step_ps, mid, rails):
    minutes = run_deck(folder, "core", {"period": PERIOD_PS * 1e-12, "tstep": step_ps * 1e-12,
                              "tstop": CORE_PERIODS * PERIOD_PS * 1e-12} | rails,
                       {"codes.spice": core_selects(mid, vdd)})
    return core_tables(Edges(read_columns(Path(folder) / "core.txt"), vdd), mid), minutes


# fine deck: the fine cell stepped through its codes

def fine_entry_times(core, count, period=PERIOD_PS):
    """Times at which the ck rising edge of reference edges 1..count enters the fine cell, in ps."""
    first = core["ref_first"] + core["rx_rise"] + core["coarse_rise"][0]
    return [first + n * period for n in range(count)]


def fine_schedule(core, vdd, codes=FINE_ALL, period=PERIOD_PS, read_after=FINE_READ_AFTER):
    """Select sources of one fine deck and the reference edge (from 1) at which each of its codes
    is measured.

    The deck steps through codes, a run of consecutive codes. Its first code holds for the
    lead-in of L periods and N = read_after + 4 more, and its code i from edge L + Ni + 1 to
    L + Ni + N; the selects switch FINE_SETTLE_PS before edge L + Ni + 1 reaches the cell. A
    change garbles the waves then in the cell (a newly selected crossing can see a gated stage at
    its active level) and, while the enables settle, the wave that follows, and vdd_line takes
    several periods to recover from the garbled waves' current. With R = read_after, the
    waves measured are the falling half of edge L + Ni + R + 1 and the rising edge L + Ni + R + 2,
    which enters (R + 1) periods and FINE_SETTLE_PS after the change; N = R + 4 lets both leave
    the cell 0.6 ns or more before the next change with the longest fine delay at ss on vdd_line
    (2.7 ns). The returned edges are L + Ni + R + 2."""
    codes = list(codes)
    if not codes or any(b != a + 1 for a, b in zip(codes, codes[1:])) or not 0 <= codes[0] <= codes[-1] < FINE_CODES:
        raise MeasureError(f"fine deck: codes {codes} are not a run of consecutive fine codes")
    first = [FINE_LEAD_PERIODS + (read_after + 4) * index + 1 for index in range(len(codes))]
    edge_of = [edge + read_after + 1 for edge in first]
    entries = fine_entry_times(core, edge_of[-1] + 1, period)
    switch = [0.0] + [entries[first[index] - 1] - FINE_SETTLE_PS for index in range(1, len(codes))]
    lines = []
    for name, position_of in [(f"swa{k}", lambda code, k=k: FINE_PATHS[code][1] == k) for k in range(5)] + \
                             [(f"swb{k}", lambda code, k=k: sum(FINE_PATHS[code]) == k) for k in range(1, 7)]:
        points, level = [(0.0, position_of(codes[0]))], position_of(codes[0])
        for index in range(1, len(codes)):
            if position_of(codes[index]) != level:
                points += [(switch[index], level), (switch[index] + 150.0, position_of(codes[index]))]
                level = position_of(codes[index])
        text = " ".join(f"{t * 1e-12:.6g} {vdd if high else 0}" for t, high in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    stop = entries[edge_of[-1] - 1] + period / 2 + FINE_TAIL_PS
    return "\n".join(lines) + "\n", edge_of, stop


def fine_tables(edges, core, edge_of, codes=FINE_ALL, period=PERIOD_PS):
    """Fine delays, cout to fout, for each of the deck's codes (a list in the table's order), each
    found with the previous code's delay as guide.

    The rising reference edge is measured on edge_of[i] for codes[i], the falling one half a
    period after the edge before it."""
    half = period / 2
    ck_rise = edges("v(ck)", True)
    table = {}
    td = (core["coarse_rise"][-1] - core["coarse_rise"][1]) / (COARSE_CODES - 2)
    for rising, suffix in ((True, "rise"), (False, "fall")):
        wave = not rising
        cout = edges("v(cout)", wave)
        fout = edges("v(fout)", wave)
        delays = []
        for index, code in enumerate(codes):
            edge = edge_of[index] if rising else edge_of[index] - 1
            if len(ck_rise) < edge:
                raise MeasureError(f"fine deck: no reference edge {edge}")
            start = ck_rise[edge - 1] + (0.0 if rising else half)
            entered = next_edge(cout, start - 1.0, half, "cout")
            if index == 0:
                # no code has changed yet, so count edges from the start
                count = int(np.searchsorted(cout, entered))
                if count >= fout.size:
                    raise MeasureError(f"fine deck: fewer fout edges than cout edges at code {code}")
                out = fout[count]
            else:
                guess = entered + delays[-1] + 0.1 * td
                out = fout[np.argmin(np.abs(fout - guess))]
                if abs(out - guess) > period / 4:
                    raise MeasureError(f"fine deck: no fout edge near {guess:.0f} ps for code {code}")
            delays.append(out - entered)
        table[f"fine_{suffix}"] = delays
    return table


def check_fine_codes(columns, vdd, edges, edge_of, codes=FINE_ALL):
    """The selects in force at each measured edge must spell the code the schedule meant."""
    ck_rise = edges("v(ck)", True)
    time = columns["time"] * 1e12
    for index, code in enumerate(codes):
        at = ck_rise[edge_of[index] - 1]
        swa = [np.interp(at, time, columns[f"v(swa{k})"]) > vdd / 2 for k in range(5)]
        swb = [np.interp(at, time, columns[f"v(swb{k})"]) > vdd / 2 for k in range(1, 7)]
        if sum(swa) != 1 or sum(swb) != 1:
            raise MeasureError(f"fine deck: selects not one-hot at code {code}")
        c, p = swa.index(True), swb.index(True) + 1
        if (p - c, c) != FINE_PATHS[code]:
            raise MeasureError(f"fine deck: selects spell crossings {c}, {p} at code {code}")


def measure_fine(folder, vdd, step_ps, core, rails, codes=FINE_ALL, read_after=FINE_READ_AFTER):
    codes = list(codes)
    text, edge_of, stop = fine_schedule(core, vdd, codes, read_after=read_after)
    minutes = run_deck(folder, "fine", {"period": PERIOD_PS * 1e-12, "tstep": step_ps * 1e-12, "tstop": stop * 1e-12} | rails,
                       {"codes.spice": text})
    columns = read_columns(Path(folder) / "fine.txt")
    edges = Edges(columns, vdd)
    check_fine_codes(columns, vdd, edges, edge_of, codes)
    return fine_tables(edges, core, edge_of, codes), minutes


def join_fine(parts):
    """The fine table from the decks' parts, each a (codes, table) pair; the parts must cover every
    code in order. A code measured in two decks is taken from the first, and the second deck's
    reading less the first's is returned as that code's overlap, rise and fall."""
    table = {"fine_rise": [], "fine_fall": []}
    overlap = {}
    for codes, part in parts:
        for index, code in enumerate(codes):
            if code < len(table["fine_rise"]):
                for suffix in ("rise", "fall"):
                    overlap[f"fine_overlap_{suffix}"] = part[f"fine_{suffix}"][index] - table[f"fine_{suffix}"][code]
                continue
            if code != len(table["fine_rise"]):
                raise MeasureError(f"fine decks: code {code} follows code {len(table['fine_rise']) - 1}")
            for suffix in ("rise", "fall"):
                table[f"fine_{suffix}"].append(part[f"fine_{suffix}"][index])
    if len(table["fine_rise"]) != FINE_CODES:
        raise MeasureError(f"fine decks: {len(table['fine_rise'])} codes measured, expected {FINE_CODES}")
    return table, overlap


# detector deck: offset, resolution window, decision and capture delays

def sweep_decisions(edges, columns, vdd, detector, period=PERIOD_PS):
    """(skew in ps, decision) for every clock edge of one sweep; decision 1 is early."""
    ck = edges("v(ck)", True)
    data = edges(f"v(d{detector})", True)
    time = columns["time"] * 1e12
    hold = columns[f"v(xpd{detector}.hold)"]
    result = []
    for clock in ck[BBPD_LEAD - 1:]:
        if clock + 0.45 * period > time[-1] or data.size == 0:
            break
        skew = data[np.argmin(np.abs(data - clock))] - clock
        result.append((float(skew), int(np.interp(clock + 0.45 * period, time, hold) > vdd / 2)))
    return result


def detector_figures(up, down):
    """Sense, offset and resolution window from an upward and a downward skew sweep.

    Each sweep must turn exactly once, and the two must start on opposite decisions. The sense
    is 1 when the upward sweep starts early (early when the data edge leads the clock) and -1
    when it starts late, as a detector with its input arms crossed reads. With the decisions
    taken in that sense, the offset is the middle of the band between the largest skew judged
    early and the smallest judged late, and the window is that band's width, whichever way
    round the two lie.

    A detector whose two sweeps give one and the same decision throughout is stuck: its sense
    is 0, bbpd_stuck is that decision, and the offset and window, which it does not have, are 0.
    So is one whose two sweeps both turn once and the same way, since a detector that follows
    the skew turns one way going up and the other way coming down: its decisions leave the
    latch's power-up state once and never come back, and bbpd_stuck is the decision both end
    on. bbpd_stuck is -1 for a detector that turns."""
    whole = [decision for _, decision in up + down]
    if len(up) >= 4 and len(down) >= 4 and len(set(whole)) == 1:
        return {"bbpd_sense": 0, "bbpd_stuck": whole[0], "bbpd_offset": 0.0, "bbpd_window": 0.0}
    starts = []
    for name, sweep in (("upward", up), ("downward", down)):
        decisions = [decision for _, decision in sweep]
        turns = sum(a != b for a, b in zip(decisions, decisions[1:]))
        if len(decisions) < 4 or turns != 1:
            raise MeasureError(f"detector {name} sweep: {turns} turns in {decisions}")
        starts.append(decisions[0])
    if starts[0] == starts[1]:
        return {"bbpd_sense": 0, "bbpd_stuck": 1 - starts[0], "bbpd_offset": 0.0, "bbpd_window": 0.0}
    sense = 1 if starts[0] == 1 else -1
    taken = [(skew, decision if sense > 0 else 1 - decision) for skew, decision in up + down]
    early = max(skew for skew, decision in taken if decision)
    late = min(skew for skew, decision in taken if not decision)
    return {"bbpd_sense": sense, "bbpd_stuck": -1, "bbpd_offset": (early + late) / 2,
            "bbpd_window": abs(early - late)}


def measure_bbpd(folder, vdd, step_ps, rails):
    sweep_periods = BBPD_LEAD + int(round(2 * BBPD_RANGE_PS / BBPD_STEP_PS)) + 4
    minutes = run_deck(folder, "bbpd", {"period": PERIOD_PS * 1e-12, "tstep": step_ps * 1e-12,
                              "tprobe": BBPD_PROBE_PERIODS * PERIOD_PS * 1e-12,
                              "tstop": sweep_periods * PERIOD_PS * 1e-12, "step": BBPD_STEP_PS * 1e-12,
                              "range": BBPD_RANGE_PS * 1e-12, "lead": BBPD_LEAD} | rails)
    columns = read_columns(Path(folder) / "bbpd.txt")
    edges = Edges(columns, vdd)
    up = sweep_decisions(edges, columns, vdd, 1)
    down = sweep_decisions(edges, columns, vdd, 2)
    table = detector_figures(up, down)

    # slowest decision of either sense amplifier, clock edge to its first output falling
    half = PERIOD_PS / 2
    slowest = 0.0
    for detector in (1, 2):
        outputs = [edges(f"v(xpd{detector}.{side})", False) for side in ("outp", "outm")]
        for clock in edges("v(ck)", True)[BBPD_LEAD - 1:-1]:
            first = min((next_edge(out, clock, half, "sense amplifier") for out in outputs if
                         np.any((out > clock) & (out <= clock + half))), default=None)
            if first is None:
                raise MeasureError(f"detector {detector}: no decision within half a period of {clock:.0f} ps")
            slowest = max(slowest, first - clock)
    table["bbpd_decide"] = slowest

    # capture flop: each change of early after its clk_capture edge; changes before the first
    # capture edge are the flop settling from its operating point. A stuck detector's early
    # never changes, so its capture delay has no edge to measure and no effect; it is written as 0.
    if table["bbpd_sense"] == 0:
        table["bbpd_capture"] = 0.0
        return table, minutes
    capture = edges("v(clk_capture)", True)
    delays = []
    for detector in (1, 2):
        for rising in (True, False):
            for change in edges(f"v(early{detector})", rising):
                if capture.size and change > capture[0]:
                    delays.append(change - last_edge(capture, change, half, "clk_capture"))
    if not delays:
        raise MeasureError("detector deck: early never changed, so the capture delay is unmeasured")
    table["bbpd_capture"] = float(np.mean(delays))
    return table, minutes


# all tables

def measure_tables(folder, vdd, header, netlist, corner, step_ps=TABLE_STEP_PS, workers=3):
    """Measure every table at one corner; return the table, spreads and shifts, and each deck's CPU minutes.

    The fixed delays are anchored on the assembled core at the corner's lock code (anchor()).
    workers is how many of the assembled-core, fine and detector decks run at once."""
    folder = Path(folder)
    names = ["core", "dll"] + [f"fine{codes[0]}" for codes in FINE_PARTS] + ["bbpd"]
    paths = {name: prepare_folder(folder / name, header, netlist) for name in names}
    coarse, fine_code = lock_code(corner)
    rails = rail_starts(corner)
    # The detector deck needs nothing of the core deck's and runs beside it. The fine parts, the
    # longest decks, and the assembled core follow the core deck, which times their selects and
    # the assembled core's stop.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bbpd_job = pool.submit(measure_bbpd, paths["bbpd"], vdd, step_ps, rails)
        core_job = pool.submit(measure_core, paths["core"], vdd, step_ps, min(coarse + 1, COARSE_CODES - 1), rails)
        core, core_minutes = core_job.result()
        read_after = FINE_READ_AFTER_CORNER.get(corner, FINE_READ_AFTER)
        fine_jobs = [(codes, pool.submit(measure_fine, paths[f"fine{codes[0]}"], vdd, step_ps, core, rails, codes,
                                         read_after))
                     for codes in FINE_PARTS]
        dll_job = pool.submit(run_dll, paths["dll"], vdd, coarse, fine_code, dll_stop(core, coarse), rails)
        fine_parts = [(codes, job.result()) for codes, job in fine_jobs]
        bbpd, bbpd_minutes = bbpd_job.result()
        dll_columns, dll_minutes = dll_job.result()

    table = {key: value for key, value in core.items() if key in TABLE_SCALARS or key in TABLE_ARRAYS}
    fine, overlap = join_fine([(codes, part) for codes, (part, _) in fine_parts])
    table.update(fine)
    table.update(bbpd)
    levels = rail_levels(dll_columns)
    assembled = assembled_delays(Edges(dll_columns, vdd), table, coarse, fine_code)
    table, shifts = anchor(table, assembled, coarse, fine_code)
    spreads = {key: value for key, value in core.items() if key.endswith("_spread")}
    spreads.update({f"{key}_shift": value for key, value in shifts.items()})
    spreads.update(levels)
    spreads.update(overlap)
    minutes = {"core": core_minutes, "dll": dll_minutes, "bbpd": bbpd_minutes}
    minutes.update({f"fine{codes[0]}": part_minutes for codes, (_, part_minutes) in fine_parts})
    return table, spreads, minutes


# assembled-core deck: fixed delays at the corner's lock code

def lock_entry(corner, path=LOCK_CODES):
    """The table of corner in tests/cases/lock_codes.toml."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise MeasureError(f"{path} has no lock code for corner {corner}")
    return entry


def lock_code(corner, path=LOCK_CODES):
    """(coarse, fine) near the loop's lock at corner, from tests/cases/lock_codes.toml."""
    entry = lock_entry(corner, path)
    coarse, fine = entry.get("coarse"), entry.get("fine")
    if type(coarse) is not int or type(fine) is not int:
        raise MeasureError(f"{path}: corner {corner} needs integer coarse and fine codes")
    if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
        raise MeasureError(f"{path}: lock code {coarse}, {fine} at {corner} is outside the lines")
    return coarse, fine


def rail_starts(corner, path=LOCK_CODES):
    """Start levels of the rails at corner, from tests/cases/lock_codes.toml, as deck parameters."""
    entry = lock_entry(corner, path)
    starts = {}
    for rail in RAILS:
        level = entry.get(rail)
        if type(level) is not float or not 1.0 <= level <= 2.0:
            raise MeasureError(f"{path}: corner {corner} needs {rail}, the rail's level in volts (1.0 to 2.0)")
        starts[rail.replace("vdd_", "v") + "0"] = level
    return starts


def rail_levels(columns, period=PERIOD_PS):
    """Mean level of each rail over the assembled core's window, and its drift across the window.

    The drift is the mean over the window's second half less that over its first half; more
    than RAIL_DRIFT_LIMIT_MV on vdd_coarse or vdd_line means the rails had not settled from
    their start levels and the fixed delays would be read on a moving line."""
    time = columns["time"] * 1e12
    start = (1 + DLL_SETTLE_PERIODS) * period
    middle, end = start + DLL_PERIODS * period / 2, start + DLL_PERIODS * period
    if time[-1] < end:
        raise MeasureError("dll deck: the run ends before the window does")
    levels = {}
    for rail in RAILS:
        name = f"v(xdll.{rail})"
        if name not in columns:
            raise MeasureError(f"dll deck: no vector {name}")
        first = columns[name][(time >= start) & (time < middle)]
        second = columns[name][(time >= middle) & (time < end)]
        if first.size == 0 or second.size == 0:
            raise MeasureError(f"dll deck: no samples of {name} in the window")
        levels[f"{rail}_v"] = float(np.mean(np.concatenate([first, second])))
        levels[f"{rail}_drift_mv"] = float(np.mean(second) - np.mean(first)) * 1e3
        if rail != "vdd_copy" and abs(levels[f"{rail}_drift_mv"]) > RAIL_DRIFT_LIMIT_MV:
            raise MeasureError(f"dll deck: {rail} moved {levels[f'{rail}_drift_mv']:+.2f} mV across the window, more "
                               f"than {RAIL_DRIFT_LIMIT_MV} mV, from a start level too far from where it settles "
                               f"(window mean {levels[f'{rail}_v']:.4f} V)")
    return levels


def code_selects(coarse, fine, vdd):
    """Static select sources of the assembled-core deck; the copy holds the loop's fine code."""
    b, c = FINE_PATHS[fine]
    lines = [f"vsel{k} sel{k} 0 {vdd if k == coarse else 0}" for k in range(COARSE_CODES)]
    for prefix in ("", "m"):
        lines += [f"v{prefix}swa{k} {prefix}swa{k} 0 {vdd if k == c else 0}" for k in range(5)]
        lines += [f"v{prefix}swb{k} {prefix}swb{k} 0 {vdd if k == b + c else 0}" for k in range(1, 7)]
    return "\n".join(lines) + "\n"


def run_dll(folder, vdd, coarse, fine, stop_ps, rails, step_ps=DLL_STEP_PS):
    minutes = run_deck(folder, "dll", {"period": PERIOD_PS * 1e-12, "tstep": step_ps * 1e-12, "tstop": stop_ps * 1e-12} | rails,
                       {"codes.spice": code_selects(coarse, fine, vdd)})
    return read_columns(Path(folder) / "dll.txt"), minutes


def dll_stop(core, coarse, period=PERIOD_PS):
    """End of the assembled-core run: the window's last falling reference edge through the longest path."""
    longest = max(core[f"rx_{s}"] + core[f"coarse_{s}"][coarse] + FINE_LONGEST_PS + core[f"finebuf_{s}"]
                  + max(core[f"dqs_{s}"], core[f"clk_wr_{s}"], core[f"replica_{s}"]) for s in ("rise", "fall"))
    return (1 + DLL_SETTLE_PERIODS + DLL_PERIODS) * period + longest + period


def assembled_delays(edges, table, coarse, fine, period=PERIOD_PS):
    """Mean segment delays of the assembled core over the window's reference edges, rise and fall.

    For each reference edge the deck's edge at each node is the one nearest the tables'
    prediction, which must lie within a quarter period of it. line_* is ck to line."""
    result = {}
    for rising, s in ((True, "rise"), (False, "fall")):
        ref = edges("v(ref_in)", rising)
        ref = ref[ref > (DLL_SETTLE_PERIODS + 0.5) * period][:DLL_PERIODS]
        if ref.size < DLL_PERIODS:
            raise MeasureError(f"dll deck: {ref.size} {s} reference edges in the window, expected {DLL_PERIODS}")

        def near(node, after, expected):
            found = edges(node, rising)
            if found.size == 0:
                raise MeasureError(f"dll deck: no {s} edge at {node}")
            edge = float(found[np.argmin(np.abs(found - after - expected))])
            if abs(edge - after - expected) > period / 4:
                raise MeasureError(f"dll deck: no {node} edge within a quarter period of {after + expected:.0f} ps")
            return edge

        segments = {name: [] for name in ("rx", "line", "dqs", "clk_wr", "replica")}
        for edge in ref:
            ck = near("v(xdll.ck)", edge, table[f"rx_{s}"])
            line = near("v(xdll.line)", ck, table[f"coarse_{s}"][coarse] + table[f"fine_{s}"][fine] + table[f"finebuf_{s}"])
            segments["rx"].append(ck - edge)
            segments["line"].append(line - ck)
            for node, name in (("v(dqs_pad)", "dqs"), ("v(clk_wr)", "clk_wr"), ("v(xdll.fb)", "replica")):
                segments[name].append(near(node, line, table[f"{name}_{s}"]) - line)
        result.update({f"{name}_{s}": float(np.mean(values)) for name, values in segments.items()})
    return result


def anchor(table, assembled, coarse, fine):
    """The table with its fixed delays taken from the assembled core at (coarse, fine), and the shifts.

    rx, dqs, clk_wr and replica become the assembled core's. finebuf becomes its ck-to-line delay
    less the coarse and fine tables at the code, so that the line tables' error at the lock code
    sits in the fixed delay after the fine cell. The copy's finebuf and replica move as the
    loop's do."""
    new, shifts = dict(table), {}
    for s in ("rise", "fall"):
        shifts[f"finebuf_{s}"] = (assembled[f"line_{s}"] - table[f"coarse_{s}"][coarse] - table[f"fine_{s}"][fine]
                                  - table[f"finebuf_{s}"])
        for name in ("rx", "dqs", "clk_wr", "replica"):
            shifts[f"{name}_{s}"] = assembled[f"{name}_{s}"] - table[f"{name}_{s}"]
        for name in ("finebuf", "replica"):
            shifts[f"mon_{name}_{s}"] = shifts[f"{name}_{s}"]
    for name, shift in shifts.items():
        new[name] = table[name] + shift
    return new, shifts


# table files

def write_tables(path, table, corner, written_by="make tables"):
    """Write a table file: one comment line naming its generator, then one entry a line."""
    lines = [f"# generated by bench/model.py ({written_by}) from the schematic at corner {corner}, "
             f"decks at a {TABLE_STEP_PS:g} ps step, fixed delays from the assembled core at a {DLL_STEP_PS:g} ps "
             f"step; do not edit"]
    for name in TABLE_SCALARS:
        if name not in table:
            raise MeasureError(f"table entry {name} missing")
        lines.append(f"{name} {table[name]:.4f}")
    for name, count in TABLE_ARRAYS.items():
        values = table.get(name)
        if values is None or len(values) != count:
            raise MeasureError(f"table {name} needs {count} entries")
        lines += [f"{name} {index} {value:.4f}" for index, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_tables(path):
    """Read a table file back; every entry must be there once and parse as a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith("#"):
        raise MeasureError(f"{path}:1: the first line must be a comment naming the generator")
    table = {name: [None] * count for name, count in TABLE_ARRAYS.items()}
    for number, line in enumerate(text[1:], 2):
        words = line.split()
        try:
            if len(words) == 2 and words[0] in TABLE_SCALARS and words[0] not in table:
                table[words[0]] = float(words[1])
            elif len(words) == 3 and words[0] in TABLE_ARRAYS and table[words[0]][int(words[1])] is None:
                if int(words[1]) < 0:
                    raise IndexError
                table[words[0]][int(words[1])] = float(words[2])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unreadable or repeated entry {line!r}") from None
        if not np.isfinite(np.array(table[words[0]], dtype=float)).all() and len(words) == 2:
            raise MeasureError(f"{path}:{number}: value not finite")
    missing = [name for name in TABLE_SCALARS if name not in table]
    missing += [f"{name} {index}" for name in TABLE_ARRAYS for index, value in enumerate(table[name]) if value is None]
    if missing:
        raise MeasureError(f"{path}: entries missing: {', '.join(missing[:5])}")
    return table


def table_differences(fresh, committed):
    """Largest difference between two table files, as (entry, fresh value, committed value), in
    the table's units; every entry of both must read (read_tables)."""
    ours, theirs = read_tables(fresh), read_tables(committed)
    worst = (None, 0.0, 0.0)
    for name in list(TABLE_SCALARS) + list(TABLE_ARRAYS):
        pairs = [(ours[name], theirs[name])] if name in TABLE_SCALARS else list(zip(ours[name], theirs[name]))
        for index, (a, b) in enumerate(pairs):
            if worst[0] is None or abs(a - b) > abs(worst[1] - worst[2]):
                worst = (name if name in TABLE_SCALARS else f"{name} {index}", a, b)
    return worst


# model runs

def compile_model(folder, preset_code=None):
    """Compile lenvern_model_run with the real logic; preset_code sets the preset registers' reset values."""
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv")) + [str(ROOT / "rtl" / "lenvern_logic.sv")]
    command = ["iverilog", "-g2012", "-s", "lenvern_model_run", "-o", str(Path(folder).resolve() / "model.vvp")]
    if preset_code is not None:
        command += [f"-Plenvern_model_run.PRESET_COARSE={preset_code[0]}",
                    f"-Plenvern_model_run.PRESET_FINE={preset_code[1]}"]
    done = subprocess.run(command + sources, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError("iverilog failed: " + (done.stderr or done.stdout).strip()[:600])


def model_command(folder, tables_path, period_ps, cycles, preset_cycle=None, log=False):
    """Run the compiled model; return its exit status and its output."""
    command = ["vvp", "-n", str(Path(folder).resolve() / "model.vvp"), f"+tables={Path(tables_path).resolve()}",
               f"+period_ps={period_ps:.4f}", f"+cycles={cycles}"]
    if preset_cycle is not None:
        command.append(f"+preset_cycle={preset_cycle}")
    if log:
        command.append("+log")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def model_figures(output):
    """The "name = value" lines of a model run's output."""
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (.+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


MODEL_REPORT = ("ref_cycles", "locked", "assertion_failures", "codes", "pad_error_ps")
MODEL_ERROR = re.compile(r"^(ERROR|FATAL|VVP ERROR)|Error:", re.M)


def run_model(folder, tables_path, period_ps, cycles, preset_cycle=None, log=False):
    """Run the compiled model; return its printed figures. Any assertion failure or error fails the run."""
    status, output = model_command(folder, tables_path, period_ps, cycles, preset_cycle, log)
    if status or MODEL_ERROR.search(output):
        raise MeasureError(f"model run failed (exit {status}): {output.strip()[-600:]}")
    figures = model_figures(output)
    for name in MODEL_REPORT:
        if name not in figures:
            raise MeasureError(f"model run printed no {name}: {output.strip()[-400:]}")
    if int(figures["assertion_failures"]) != 0:
        raise MeasureError(f"model assertions failed {figures['assertion_failures']} times: {output.strip()[-600:]}")
    return figures


def lock_verdict(status, output, limit=LOCK_LIMIT_CYCLES):
    """Reference cycles to lock from a lock-from-reset run of the model, its figures, and why it
    did not lock ("" when it did).

    A run that reached its end-of-run report without a clean lock gives limit, the cycles at
    which the run gives up, so that a failing design prints a failing figure, whatever the
    reason: no lock within the run, fail raised, a failed assertion of the model's rules, or an
    error line or exit status beside the report. A run that printed no whole report (a table
    entry missing, no simulator) measured nothing and raises MeasureError."""
    figures = model_figures(output)
    missing = [name for name in MODEL_REPORT + ("fail",) if name not in figures]
    if missing:
        raise MeasureError(f"model run (exit {status}) printed no {', '.join(missing)}: {output.strip()[-400:]}")
    failures = figures["assertion_failures"]
    if not failures.isdigit():
        raise MeasureError(f"model run printed assertion_failures = {failures}")
    why = []
    if int(failures):
        why.append(f"{failures} of the model's assertions failed")
    errors = [line.strip() for line in output.splitlines() if MODEL_ERROR.search(line)]
    if errors:
        why.append("the model reported " + " | ".join(errors[:2]))
    if status:
        why.append(f"the model exited with status {status}")
    if figures["fail"] != "0":
        why.append(f"fail = {figures['fail']}")
    lock = re.fullmatch(r"\d+", figures.get("lock_cycles", ""))
    if not lock:
        why.append(f"no lock within {figures['ref_cycles']} reference cycles (locked = {figures['locked']})")
    if why:
        return limit, figures, "; ".join(why)
    return int(lock.group(0)), figures, ""


def lock_from_reset(folder, tables_path, mhz):
    """Reference cycles from reset release to locked at mhz, the run's figures and why it did not
    lock; LOCK_LIMIT_CYCLES, the cycles at which the run gives up, whenever it did not lock."""
    status, output = model_command(folder, tables_path, 1e6 / mhz, LOCK_LIMIT_CYCLES // LOGIC_DIVIDE)
    return lock_verdict(status, output)


def lock_lines(mhz, cycles, figures, why):
    """The model bench's lines for one lock-from-reset run: what happened, then the figure."""
    if why:
        said = (f"no lock at {mhz} MHz: {why}; the figure is the run's limit of {cycles} reference cycles "
                f"(codes {figures['codes']} at the end)")
    else:
        coarse, fine = figures["codes"].split()
        said = f"locked at {mhz} MHz at coarse {coarse}, fine {fine}, pad error {float(figures['pad_error_ps']):.1f} ps"
    return [said, f"lock_cycles_{mhz} = {cycles}"]


# agreement with the transistor loop

def read_log(path):
    """The preset cycle and the records of a decisions.txt: cycle, time in s, action, coarse, fine, locked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    preset, records = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) == 2 and words[0] == "preset" and words[1].isdigit():
            preset = int(words[1])
        elif len(words) == 7 and words[3] in ("U", "D", "-") and all(w.lstrip("-").isdigit() for w in words[:3] + words[4:]):
            records.append({"cycle": int(words[0]), "time": int(words[1]) * 1e-12, "action": words[3],
                            "coarse": int(words[4]), "fine": int(words[5]), "locked": int(words[6])})
        else:
            raise MeasureError(f"{path}:{number}: unreadable record {line!r}")
    if preset is None or not records:
        raise MeasureError(f"{path}: no preset line or no records")
    return preset, records


def read_model_edges(path):
    """ref_in and dqs_pad rising edges of a model run, in ps."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    edges = {"ref": [], "pad": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2 or words[0] not in edges:
                raise ValueError
            edges[words[0]].append(float(words[1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable edge {line!r}") from None
    return np.array(edges["ref"]), np.array(edges["pad"])


def cycle_errors(records, ref_edges, pad_edges, period_ps):
    """Phase error at the pad in each logic cycle, in ps, keyed by the record's cycle.

    A record is logged at the falling clk_logic edge, which follows reference edge 4 of its
    cycle by less than a period, so the third reference edge after it is edge 7, the last of
    the cycle: by then the codes of the cycle have passed the line. The cycle's error is the
    time from that reference edge to the dqs_pad rising edge nearest it, positive late. A cycle
    without that reference edge, or whose nearest pad edge is half a period away or more, is
    left out."""
    ref_edges, pad_edges = np.sort(np.asarray(ref_edges, float)), np.sort(np.asarray(pad_edges, float))
    errors = {}
    if pad_edges.size == 0:
        return errors
    for record in records:
        logged = record["time"] * 1e12
        later = ref_edges[ref_edges > logged]
        if later.size < 3:
            continue
        reference = later[2]
        offset = pad_edges[np.argmin(np.abs(pad_edges - reference))] - reference
        if abs(offset) < period_ps / 2:
            errors[record["cycle"]] = float(offset)
    return errors


def fine_move(code, up):
    """The (coarse, fine) code after one action of the fine counter, carry included."""
    coarse, fine = code
    if up:
        return (coarse, fine + 1) if fine < LOOP_HIGH else (coarse + 1, fine + 1 - FINE_PER_COARSE)
    return (coarse, fine - 1) if fine > LOOP_LOW else (coarse - 1, fine - 1 + FINE_PER_COARSE)


def lock_pair(records, after=-1):
    """The lock pair (L, L + 1) of a log's first lock after cycle `after`, or None without one.

    The pair is the frozen code F, in force in the first locked cycle, and the code the loop
    came to F from, the other end of its last move. On three alternating decisions that is the
    pair the loop dithered between. On U U D D or D D U U the loop froze at the middle code, a
    code inside the detector's window, and the pair is the middle code and the one it turned
    at last; a pair taken from the last decision's sign would name the code past the middle,
    which the loop did not visit after its turn."""
    records = [record for record in records if record["cycle"] > after]
    first = next((index for index, record in enumerate(records) if record["locked"]), None)
    if first is None:
        return None
    if not any(record["action"] != "-" for record in records[:first]):
        raise MeasureError(f"cycle {records[first]['cycle']} is locked with no fine decision before it")
    frozen = (records[first]["coarse"], records[first]["fine"])
    came = next(((record["coarse"], record["fine"]) for record in reversed(records[:first])
                 if (record["coarse"], record["fine"]) != frozen), None)
    if came is None:
        raise MeasureError(f"cycle {records[first]['cycle']} is locked at {frozen} with no move to it")
    if came == fine_move(frozen, False):
        return came, frozen
    if came == fine_move(frozen, True):
        return frozen, came
    raise MeasureError(f"cycle {records[first]['cycle']}: the loop came to {frozen} from {came}, not a fine step away")


def settled_cycles(records):
    """The cycles of a log whose codes were in force in the cycle before as well."""
    settled, previous = set(), None
    for record in records:
        code = (record["coarse"], record["fine"])
        if code == previous:
            settled.add(record["cycle"])
        previous = code
    return settled


def model_error(preset, records, preset_code, transistor, model, pair):
    """Largest difference in phase error from the preset to the lock pair, as a share of the
    phase corrected, in percent.

    The phase step is the preset load. Both runs are aligned at it: their logic cycles count from
    the same reset, and the preset is loaded in the same cycle. Only the transistors' settled
    cycles are compared, those whose codes were in force in the cycle before too: at ss the pad
    was still 8 ps off at reference edge 7 of a carry's cycle and came within 0.5 ps by edge 2 of
    the next (loop run of 2026-12-24), while the model's pad settles at once. The first cycle
    compared is the first settled one after the preset at the preset codes, the last the first
    settled one after it at either code of the transistors' lock pair. The step is the
    transistors' phase error in the first cycle less that in the last, and every settled cycle
    from the first to the last must have a figure in both runs. The result is
    100 * max |e_model - e_transistor| / |step| over those cycles."""
    settled = settled_cycles(records)
    first = next((record["cycle"] for record in records
                  if record["cycle"] > preset and record["cycle"] in settled
                  and (record["coarse"], record["fine"]) == tuple(preset_code)), None)
    if first is None:
        raise MeasureError(f"no settled record after the preset at cycle {preset} holds the preset codes {preset_code}")
    last = next((record["cycle"] for record in records
                 if record["cycle"] > first and record["cycle"] in settled
                 and (record["coarse"], record["fine"]) in pair), None)
    if last is None:
        raise MeasureError(f"the transistor log never settles at the lock pair {pair} after cycle {first}")
    compared = [cycle for cycle in range(first, last + 1) if cycle in settled]
    missing = [cycle for cycle in compared if cycle not in transistor]
    if missing:
        raise MeasureError(f"transistor run has no phase error for cycles {missing[:5]}")
    missing = [cycle for cycle in compared if cycle not in model]
    if missing:
        raise MeasureError(f"model run has no phase error for cycles {missing[:5]}")
    step = transistor[first] - transistor[last]
    if abs(step) < 1.0:
        raise MeasureError(f"the phase step is {step:.2f} ps, too small to judge the model against")
    differences = {cycle: model[cycle] - transistor[cycle] for cycle in compared}
    worst = max(compared, key=lambda cycle: abs(differences[cycle]))
    return {"model_error_pct": 100 * abs(differences[worst]) / abs(step), "step_ps": step,
            "worst_cycle": worst, "first_cycle": first, "last_cycle": last}


def compare_runs(preset, records, preset_code, transistor, model_records, model):
    """model_error() over the transistors' approach to their lock pair, and the two runs' pairs.

    Both runs must freeze at the same pair. If the model froze at another, or at none, the
    figure is PAIR_MISMATCH_PCT or the measured one if larger, and `mismatch` says why."""
    pair = lock_pair(records, preset)
    if pair is None:
        raise MeasureError("the transistor log has no lock after the preset")
    figures = model_error(preset, records, preset_code, transistor, model, pair)
    figures["apart"] = code_gaps(records, model_records, figures["first_cycle"], figures["last_cycle"])
    model_pair = lock_pair(model_records, preset)
    figures.update({"pair": pair, "model_pair": model_pair, "mismatch": None})
    if model_pair != pair:
        figures["mismatch"] = ("the model did not lock" if model_pair is None else
                               "the model froze at {} {} and {} {}".format(*model_pair[0], *model_pair[1]))
        figures["model_error_pct"] = max(figures["model_error_pct"], PAIR_MISMATCH_PCT)
    return figures


def code_gaps(records, model_records, first, last):
    """The cycles from first to last in which the two runs stand at different fine positions
    (coarse times ten plus fine, so a pair on either side of a carry counts as the same), as
    (cycle, transistor codes, model codes, gap in fine steps, positive where the model's delay
    is longer). A cycle missing from either run fails."""
    transistor = {record["cycle"]: (record["coarse"], record["fine"]) for record in records}
    model = {record["cycle"]: (record["coarse"], record["fine"]) for record in model_records}
    apart = []
    for cycle in range(first, last + 1):
        if cycle not in transistor or cycle not in model:
            raise MeasureError(f"cycle {cycle} has no codes in the {'transistor' if cycle not in transistor else 'model'} run")
        ours, theirs = transistor[cycle], model[cycle]
        gap = (theirs[0] - ours[0]) * FINE_PER_COARSE + theirs[1] - ours[1]
        if gap:
            apart.append((cycle, ours, theirs, gap))
    return apart


def agreement_tables(folder, vdd):
    """The loop bench's tables: measured in folder/tables with the model bench's own decks at the
    loop's corner (SIGNOFF_HEADER and SIGNOFF_NETLIST) and written to folder/tables.txt.
    Returns each deck's CPU minutes. The decks run one at a time beside the loop's transient,
    which takes five times as long, so that the loop bench holds two cores and no more."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table, _, minutes = measure_tables(folder / "tables", vdd, need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"),
                                      need("SIGNOFF_CORNER"), workers=1)
    write_tables(folder / "tables.txt", table, need("SIGNOFF_CORNER"), "the loop bench's agreement")
    return minutes


def covered_records(records, end_ps, period_ps):
    """The records whose cycle the transistor run covers to the end of cycle_errors()'s reference edge.

    The loop bench stops inside its last logic cycle, so that cycle's reference edge 7 and the pad
    edge near it (up to half a period later) may lie past the run's end at end_ps."""
    kept = [record for record in records if record["time"] * 1e12 + 3.5 * period_ps <= end_ps]
    if not kept:
        raise MeasureError(f"the transistor run ends at {end_ps:.0f} ps, before its first logic cycle is complete")
    return kept


def agreement(folder, preset, records, preset_code, time, ref, pad, vdd, period, minutes=None):
    """The model's agreement with a transistor loop run, for the loop bench.

    preset and records are the transistor run's decisions.txt as loop.read_decisions gives
    them (the preset cycle, and records with cycle, time, coarse, fine and locked),
    preset_code the (coarse, fine) that the preset loaded, time, ref and pad the run's
    waveforms (s, V) of ref_in and dqs_pad, and period its reference period (s). The tables
    are those of agreement_tables() in folder: measured here unless minutes, the decks' CPU
    minutes, says that they were measured already. The model then replays the preset in the
    same logic cycle at the same period, MODEL_EXTRA_CYCLES longer, and compare_runs() compares
    the two runs. The records must carry the fine counter's actions (U, D or -). Returns
    compare_runs()'s figures, the tables' CPU minutes and both runs' last codes."""
    folder = Path(folder)
    period_ps = period * 1e12
    if minutes is None:
        minutes = agreement_tables(folder, vdd)
    covered = covered_records(records, time[-1] * 1e12, period_ps)
    compile_model(folder, preset_code)
    run_model(folder, folder / "tables.txt", period_ps, records[-1]["cycle"] + 1 + MODEL_EXTRA_CYCLES, preset,
              log=True)
    model_preset, model_records = read_log(folder / "decisions.txt")
    if model_preset != preset:
        raise MeasureError(f"the model loaded its preset in cycle {model_preset}, the transistors in {preset}")
    ref_model, pad_model = read_model_edges(folder / "edges.txt")
    transistor = cycle_errors(covered, waves.crossings(time, ref, vdd / 2) * 1e12,
                              waves.crossings(time, pad, vdd / 2) * 1e12, period_ps)
    model = cycle_errors(model_records, ref_model, pad_model, period_ps)
    figures = compare_runs(preset, records, preset_code, transistor, model_records, model)
    figures.update({"table_cpu_minutes": sum(minutes.values()),
                    "model_codes": (model_records[-1]["coarse"], model_records[-1]["fine"]),
                    "transistor_codes": (records[-1]["coarse"], records[-1]["fine"])})
    return figures


# bench

def main():
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    table, spreads, minutes = measure_tables(folder / "tables", vdd, need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), corner)
    tables_path = folder / "tables.txt"
    write_tables(tables_path, table, corner)
    compile_model(folder)

    coarse, fine = lock_code(corner)
    print(f"model at {corner}: tables from the schematic (transistor decks at a {TABLE_STEP_PS:g} ps step, fixed "
          f"delays from the assembled core at code {coarse}, {fine} at a {DLL_STEP_PS:g} ps step), loop in the "
          f"real-number model with the real logic; figures from the model")
    for mhz in (533, 800):
        print("\n".join(lock_lines(mhz, *lock_from_reset(folder, tables_path, mhz))))

    td = (table["coarse_rise"][-1] - table["coarse_rise"][1]) / (COARSE_CODES - 2)
    step = (table["fine_rise"][LOOP_HIGH] - table["fine_rise"][LOOP_LOW]) / (LOOP_HIGH - LOOP_LOW)
    summary = {
        "td_ps": td,
        "fine_step_ps": step,
        "coarse_in_fine_steps": td / step,
        "coarse_code0_ps": table["coarse_rise"][0],
        "coarse_top_ps": table["coarse_rise"][-1],
        "fine_code0_ps": table["fine_rise"][0],
        "rx_ps": table["rx_rise"],
        "finebuf_ps": table["finebuf_rise"],
        "dqs_ps": table["dqs_rise"],
        "clk_wr_ps": table["clk_wr_rise"],
        "replica_ps": table["replica_rise"],
        "mon_path_difference_ps": table["mon_finebuf_rise"] + table["mon_replica_rise"]
                                  - table["finebuf_rise"] - table["replica_rise"],
        "logic_delay_ps": table["logic_rise"],
        "capture_edge": table["capture_edge"],
        "bbpd_sense": table["bbpd_sense"],
        "bbpd_offset_ps": table["bbpd_offset"],
        "bbpd_window_ps": table["bbpd_window"],
        "bbpd_capture_ps": table["bbpd_capture"],
        "rx_spread_ps": spreads["rx_rise_spread"],
        "core_deck_cpu_minutes": minutes["core"],
        "fine0_deck_cpu_minutes": minutes["fine0"],
        "fine9_deck_cpu_minutes": minutes["fine9"],
        "bbpd_deck_cpu_minutes": minutes["bbpd"],
        "dll_deck_cpu_minutes": minutes["dll"],
    }
    summary.update({f"{name}_shift_ps": spreads[f"{name}_rise_shift"] for name in ("rx", "finebuf", "dqs", "clk_wr", "replica")})
    summary.update({key: spreads[key] for rail in RAILS for key in (f"{rail}_v", f"{rail}_drift_mv")})
    summary.update({f"{key}_ps": spreads[key] for key in ("fine_overlap_rise", "fine_overlap_fall")})
    for name, value in summary.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {own_cpu_minutes():.4g}")
    return 0


def own_cpu_minutes():
    """CPU minutes of this process and of every child it has waited for: the decks, Icarus and the model."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))) / 60


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
