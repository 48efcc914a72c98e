"""Code switching at fixed codes: run bench/switching.sp for each case and instant at one corner.

The loop's dll holds the corner's lock code (or the code before a carry) and its selects switch
once to the next code, as the loop's logic drives them: at the first clk_logic edge after the
settling time, 1 ns later through the loop's bridges, with 150 ps edges, and at three later
instants. For each run the bench prints the fb edges missing or extra against ck and the pad
edges against ref_in, any runt pulse, the period after the switch from which fb stays within
1 ps of its settled position at the new code, the detector's decision at each ck edge against
its settled decision at the new code, and the edge that the logic's moving decision judges:
edge 6 of the logic cycle in which the new code reached the lines, taken by clk_capture.

It runs as a command bench through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD. Each run has its own folder under SIGNOFF_DIR,
and at most three ngspice processes run at once.
"""

import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402
from breakdown import column, read_table  # noqa: E402
from model import FINE_PATHS, lock_code  # noqa: E402
from loop import copy_netlists, run_ngspice as run_loop_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
# the loop deck's step, 5 ps
STEPS_PER_PERIOD = 250
COARSE_CODES = 26
FINE_LOW, FINE_HIGH = 3, 15
# the logic's carry: fine 3 down to coarse - 1 with 12, fine 15 up to coarse + 1 with 6
CARRY_DOWN = ((FINE_LOW, -1), 12)
CARRY_UP = ((FINE_HIGH, +1), 6)
LOGIC_DIVIDE = 8
# the decision that moves a code is the one latched at ck edge 6 of the logic cycle
JUDGED_EDGE = 6
# the switch comes at the first clk_logic edge after this many periods from the operating point
ARM_PERIODS = 6
# periods run after the switch; the last logic cycle of them is the settled reference
AFTER_PERIODS = 20
REFERENCE_PERIODS = LOGIC_DIVIDE
# edges that must stay within the tolerance before the reference, or fb has not settled
SETTLED_MARGIN = 4
TOLERANCE = 1e-12
# a high or low pulse shorter than this is a runt
RUNT_WIDTH = PERIOD / 4
# offsets of the switch from the logic's own instant, in periods
INSTANTS = (0.0, 0.25, 0.5, 0.75)
# select mid-rail after the clk_logic crossing: adc_bridge 1 ps, d_cosim's 1 ns, half of 150 ps
SELECT_DELAY = 1e-12 + 1e-9 + 75e-12
# The adc_bridge acts at the first time point past the crossing, up to one 5 ps step late.
SELECT_SLACK = 6e-12
PROCESSES = 3
NODES = ("v(ref_in)", "v(xdll.ck)", "v(xdll.fb)", "v(xdll.xpd.hold)", "v(dqs_pad)", "v(clk_logic)",
         "v(xdll.clk_capture)", "v(early)", "v(sw_new)", "v(sw_old)")


# cases

def cases(lock):
    """The four code changes at a lock code (coarse, fine): name, old code, new code."""
    coarse, fine = lock
    if not (FINE_LOW < fine < FINE_HIGH and 0 < coarse < COARSE_CODES - 1):
        raise MeasureError(f"lock code {coarse} {fine} leaves no step and carry each way inside the loop's range")
    (low, down), down_fine = CARRY_DOWN
    (high, up), up_fine = CARRY_UP
    return [("fine_down", (coarse, fine), (coarse, fine - 1)),
            ("fine_up", (coarse, fine), (coarse, fine + 1)),
            ("carry_down", (coarse, low), (coarse + down, down_fine)),
            ("carry_up", (coarse, high), (coarse + up, up_fine))]


def approaches(lock):
    """Steps into the codes next to the lock and into the lock code, from the side the four cases do
    not reach them from; with those they give each of fine - 1, fine and fine + 1 from below and above."""
    coarse, fine = lock
    if not FINE_LOW + 2 <= fine <= FINE_HIGH - 2:
        raise MeasureError(f"lock code {coarse} {fine} leaves no two fine steps each way inside the loop's range")
    return [("down_from_below", (coarse, fine - 2), (coarse, fine - 1)),
            ("lock_from_below", (coarse, fine - 1), (coarse, fine)),
            ("lock_from_above", (coarse, fine + 1), (coarse, fine)),
            ("up_from_above", (coarse, fine + 2), (coarse, fine + 1))]


def sides(results, lock):
    """For fine - 1, fine and fine + 1: the settled skew and the settled decisions reached from below
    and from above, from results {(name, offset): measure()} at the logic's instant. A code whose
    decisions differ by side lies inside the detector's hold band."""
    coarse, fine = lock
    runs = {"below": {fine - 1: "down_from_below", fine: "lock_from_below", fine + 1: "fine_up"},
            "above": {fine - 1: "fine_down", fine: "lock_from_above", fine + 1: "up_from_above"}}
    table = {}
    for code in (fine - 1, fine, fine + 1):
        found = {}
        for side in ("below", "above"):
            key = (runs[side][code], 0.0)
            if key not in results:
                raise MeasureError(f"no run {run_name(*key)} for fine code {code} from {side}")
            found[side] = results[key]
        skews = [found[side]["skew_new"] for side in ("below", "above")]
        if abs(skews[0] - skews[1]) > TOLERANCE:
            raise MeasureError(f"fine code {code} settles at skews {skews[0] * 1e12:+.2f} and "
                               f"{skews[1] * 1e12:+.2f} ps from below and above")
        table[code] = {"skew": float(np.mean(skews)), "below": found["below"]["settled"],
                       "above": found["above"]["settled"],
                       "held": int(found["below"]["settled"] != found["above"]["settled"])}
    return table


def high_wires(code):
    """The loop's select wires that are high at (coarse, fine)."""
    coarse, fine = code
    if not (0 <= coarse < COARSE_CODES and 0 <= fine < len(FINE_PATHS)):
        raise MeasureError(f"code {coarse} {fine} is outside the lines")
    b, c = FINE_PATHS[fine]
    return {f"sel{coarse}", f"swa{c}", f"swb{b + c}"}


def selects(old, new):
    """selects.spice of one case: level sources for static wires, the bridges for the ones that switch."""
    before, after = high_wires(old), high_wires(new)
    falling, rising = sorted(before - after), sorted(after - before)
    if not rising or not falling:
        raise MeasureError(f"codes {old} and {new} select the same wires")
    wires = ([f"sel{k}" for k in range(COARSE_CODES)] + [f"swa{k}" for k in range(5)]
             + [f"swb{k}" for k in range(1, 7)])
    lines = [f"* coarse {old[0]} fine {old[1]} to coarse {new[0]} fine {new[1]}"]
    for wire in wires:
        if wire not in falling and wire not in rising:
            lines.append(f"v{wire} {wire} 0 {'{vdd}' if wire in before else 0}")
    for name, node, switched in (("aold", "d_old", falling), ("anew", "d_new", rising)):
        spare = "sw_old" if name == "aold" else "sw_new"
        lines.append(f"{name} [{' '.join([node] * (len(switched) + 1))}] [{' '.join(switched + [spare])}] fromlogic")
    lines += [f"vm{wire} m{wire} 0 0" for wire in wires[COARSE_CODES:]] + ["vmon mon_en 0 0"]
    return "\n".join(lines) + "\n"


def run_name(case, offset):
    return f"{case}_{round(offset * 100):03d}"


# measurements

def switch_instant(time, new, old, vdd):
    """Mid-rail crossing of the new selects, checked against the old ones falling."""
    rises = waves.crossings(time, new, vdd / 2, rising=True)
    falls = waves.crossings(time, old, vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"the selects switched {rises.size} times up and {falls.size} times down, expected once each")
    if abs(rises[0] - falls[0]) > 1e-12:
        raise MeasureError("the new and old selects do not cross mid-rail together")
    return float(rises[0])


def launch(switch, logic_edges, ck_edges, offset, period=PERIOD):
    """The logic cycle that switched the selects: its clk_logic edge, and the index of its ck edge 0.

    The selects must cross mid-rail SELECT_DELAY plus the instant's offset after that clk_logic
    edge, and the clk_logic edge must follow its ck edge within half a period."""
    logic_edges, ck_edges = np.asarray(logic_edges, float), np.asarray(ck_edges, float)
    before = logic_edges[logic_edges < switch - SELECT_DELAY + SELECT_SLACK]
    if before.size == 0:
        raise MeasureError("no clk_logic edge before the switch")
    edge = float(before[-1])
    delay = switch - edge
    if abs(delay - (SELECT_DELAY + offset * period)) > SELECT_SLACK:
        raise MeasureError(f"the selects crossed {delay * 1e9:.4f} ns after clk_logic, expected "
                           f"{(SELECT_DELAY + offset * period) * 1e9:.4f}")
    zero = np.nonzero(ck_edges < edge)[0]
    if zero.size == 0 or edge - ck_edges[zero[-1]] > period / 2:
        raise MeasureError("clk_logic does not follow a ck edge within half a period")
    return edge, int(zero[-1])


def slots(reference, edges, offset, period=PERIOD):
    """The edges in each reference edge's slot, [r + offset - T/2, r + offset + T/2), as lists."""
    edges = np.asarray(edges, float)
    result = []
    for edge in np.asarray(reference, float):
        centre = edge + offset
        result.append([float(t) for t in edges[(edges >= centre - period / 2) & (edges < centre + period / 2)]])
    return result


def settled_offsets(reference, edges, count=REFERENCE_PERIODS, period=PERIOD):
    """Offsets of the edges against the last `count` reference edges, one edge a slot: the settled pattern.

    The slot of each is centred on the median offset found by the nearest edge."""
    reference = np.asarray(reference, float)
    if reference.size < count:
        raise MeasureError(f"{reference.size} reference edges, fewer than the {count} of the settled pattern")
    last = reference[-count:]
    near = waves.edge_errors(last, edges, period, last[0], last[-1])
    chosen = slots(last, edges, float(np.median(near)), period)
    if any(len(each) != 1 for each in chosen):
        raise MeasureError(f"the settled pattern has {[len(each) for each in chosen]} edges a slot, not one")
    return np.array([each[0] for each in chosen]) - last


def deviations(reference, edges, pattern, period=PERIOD):
    """For each reference edge, (edges in its slot, offset from the settled pattern at the same divider phase).

    The pattern belongs to the last len(pattern) reference edges. The offset is that of the slot's
    edge nearest the pattern, None for an empty slot."""
    reference, pattern = np.asarray(reference, float), np.asarray(pattern, float)
    count = pattern.size
    result = []
    for index, edge in enumerate(reference):
        settled = pattern[(index - reference.size) % count]
        inside = slots([edge], edges, settled, period)[0]
        if not inside:
            result.append((0, None))
            continue
        offsets = np.array(inside) - edge - settled
        result.append((len(inside), float(offsets[np.argmin(np.abs(offsets))])))
    return result


def settled_from(entries, tolerance=TOLERANCE, margin=SETTLED_MARGIN):
    """The first edge (counted from 1) from which every slot holds one edge within the tolerance.

    entries are deviations() of the edges after the switch; the settled pattern's own edges are
    left out, and at least `margin` edges before them must be within, or fb has not settled."""
    checked = entries[:len(entries) - REFERENCE_PERIODS]
    if len(checked) < margin:
        raise MeasureError(f"{len(checked)} edges before the settled pattern, fewer than {margin}")
    bad = [index for index, (count, offset) in enumerate(checked)
           if count != 1 or offset is None or abs(offset) > tolerance]
    first = bad[-1] + 2 if bad else 1
    if first > len(checked) - margin + 1:
        raise MeasureError(f"the edges are not within {tolerance * 1e12:.2g} ps of the settled pattern "
                           f"{margin} periods before it (outside at edge {first - 1})")
    return first


def missing_extra(entries):
    """Slots without an edge and edges beyond one a slot, counted over entries."""
    missing = sum(1 for count, _ in entries if count == 0)
    extra = sum(count - 1 for count, _ in entries if count > 1)
    return missing, extra


def runts(time, value, vdd, start, width=RUNT_WIDTH):
    """High and low pulses shorter than width that begin at or after start: (begin, width, level)."""
    rises = waves.crossings(time, value, vdd / 2, rising=True)
    falls = waves.crossings(time, value, vdd / 2, rising=False)
    result = []
    for begins, ends, level in ((rises, falls, "high"), (falls, rises, "low")):
        for edge in begins[begins >= start]:
            after = ends[ends > edge]
            if after.size and after[0] - edge < width:
                result.append((float(edge), float(after[0] - edge), level))
    return sorted(result)


def decisions(time, hold, clock_edges, vdd, read_after, period=PERIOD):
    """The detector latch's decision after each clock edge (True = early), read `read_after` periods later.

    The bench reads every edge where clk_capture takes edge 6. At 0.45 periods, the breakdown
    bench's instant, the latch was still turning at ss after a step into the lock code."""
    reads = np.asarray(clock_edges, float) + read_after * period
    if reads.size == 0 or reads[-1] > time[-1]:
        raise MeasureError("a detector decision falls after the end of the run")
    levels = np.interp(reads, time, hold)
    unsure = np.abs(levels - vdd / 2) < 0.25 * vdd
    if np.any(unsure):
        raise MeasureError(f"the detector latch sits at {levels[np.argmax(unsure)]:.3g} V when read")
    return [bool(level > vdd / 2) for level in levels]


def wrong_decisions(after, settled):
    """Edges (counted from 1) whose decision differs from the settled one at the same divider phase.

    settled holds the decisions of the last len(settled) edges of after."""
    count = len(settled)
    return [index + 1 for index, decision in enumerate(after)
            if decision != settled[(index - len(after)) % count]]


def level_at(time, value, instant, vdd, what):
    """A logic level (True high) read at one instant; a level near mid-rail fails."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{what} is read outside the run")
    level = float(np.interp(instant, time, value))
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise MeasureError(f"{what} sits at {level:.3g} V when read")
    return level > vdd / 2


def judged(switch, logic_edge, zero, ck_edges, capture_edges, logic_edges, period=PERIOD):
    """The ck edge that the moving decision judges, counted from the first ck edge after the switch
    as 1, the clk_capture edge that takes it, in periods after it, and the next clk_logic edge."""
    ck_edges = np.asarray(ck_edges, float)
    target = zero + JUDGED_EDGE
    if target + 1 >= ck_edges.size:
        raise MeasureError("the run ends before ck edge 6 of the switching cycle")
    first = int(np.nonzero(ck_edges > switch)[0][0])
    edge = ck_edges[target]
    capture = np.asarray(capture_edges, float)
    capture = capture[(capture > edge) & (capture < ck_edges[target + 1])]
    if capture.size != 1:
        raise MeasureError(f"{capture.size} clk_capture edges between ck edges 6 and 7 of the switching cycle")
    following = np.asarray(logic_edges, float)
    following = following[following > logic_edge + period]
    if following.size == 0:
        raise MeasureError("the run ends before the next clk_logic edge")
    return target - first + 1, float((capture[0] - edge) / period), float(following[0])


def skew_before(ck_edges, fb_edges, zero, period=PERIOD, count=4):
    """Mean skew of fb against the `count` ck edges up to ck edge 0 of the switching cycle (positive: fb late).

    These are the same edges at every instant of a case."""
    ck_edges = np.asarray(ck_edges, float)
    if not count - 1 <= zero < ck_edges.size:
        raise MeasureError(f"fewer than {count} ck edges up to ck edge 0 of the switching cycle")
    chosen = ck_edges[zero - count + 1:zero + 1]
    fb_edges = np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        raise MeasureError("no fb edge")
    # nearest in time, not in phase: the ripple differs from one edge to the next
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - chosen[:, None]), axis=1)] - chosen
    if np.any(np.abs(nearest) > period / 2):
        raise MeasureError("no fb edge within half a period of a ck edge before the switch")
    return float(np.mean(nearest))


def measure(table, vdd, offset, period=PERIOD):
    """The switching figures of one run."""
    time = column(table, "time")
    edges = {name: waves.crossings(time, column(table, name), vdd / 2) for name in NODES}
    switch = switch_instant(time, column(table, "v(sw_new)"), column(table, "v(sw_old)"), vdd)
    ck, ref = edges["v(xdll.ck)"], edges["v(ref_in)"]
    logic_edge, zero = launch(switch, edges["v(clk_logic)"], ck, offset, period)

    # ck and ref_in edges after the switch whose slots lie inside the run
    ck_after = ck[(ck > switch) & (ck + 0.75 * period < time[-1])]
    ref_after = ref[(ref > switch) & (ref + 0.75 * period < time[-1])]
    fb_pattern = settled_offsets(ck_after, edges["v(xdll.fb)"], period=period)
    pad_pattern = settled_offsets(ref_after, edges["v(dqs_pad)"], period=period)
    fb = deviations(ck_after, edges["v(xdll.fb)"], fb_pattern, period)
    pad = deviations(ref_after, edges["v(dqs_pad)"], pad_pattern, period)

    # decisions before the switch, and after it against the settled ones, read where clk_capture
    # takes its edge
    edge, capture, next_logic = judged(switch, logic_edge, zero, ck, edges["v(xdll.clk_capture)"],
                                       edges["v(clk_logic)"], period)
    hold = column(table, "v(xdll.xpd.hold)")
    if zero < 3:
        raise MeasureError("fewer than 4 ck edges up to ck edge 0 of the switching cycle")
    before = decisions(time, hold, ck[zero - 3:zero + 1], vdd, capture, period)
    after = decisions(time, hold, ck_after, vdd, capture, period)
    settled = after[-REFERENCE_PERIODS:]
    wrong = wrong_decisions(after, settled)
    taken = level_at(time, column(table, "v(early)"), next_logic, vdd, "early at the next clk_logic edge")
    fb_from = settled_from(fb)
    decided = after[edge - 1] if edge >= 1 else None
    return {
        "switch": switch,
        "select_delay": switch - logic_edge,
        "logic_delay": logic_edge - ck[zero],
        "switch_to_ck": float(ck_after[0] - switch),
        "fb": fb, "pad": pad,
        "fb_missing_extra": missing_extra(fb[:len(fb) - REFERENCE_PERIODS]),
        "pad_missing_extra": missing_extra(pad[:len(pad) - REFERENCE_PERIODS]),
        "fb_runts": runts(time, column(table, "v(xdll.fb)"), vdd, switch),
        "pad_runts": runts(time, column(table, "v(dqs_pad)"), vdd, switch),
        "fb_settled_from": fb_from,
        "skew_new": float(np.mean(fb_pattern)),
        "skew_old": skew_before(ck, edges["v(xdll.fb)"], zero, period),
        "before": before, "after": after, "settled": settled, "wrong": wrong,
        "judged_edge": edge, "capture": capture, "taken": taken, "decided": decided,
        "judged_settled": int(edge >= fb_from and edge >= 1 and edge not in wrong and taken == decided),
    }


# run

def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff (make switching)")
    return value


def write_run(folder, old, new, offset, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    deck = (ROOT / "bench" / "switching.sp").read_text().replace("{ROOT}", str(ROOT))
    (folder / "switching.sp").write_text(deck)
    tstop = (ARM_PERIODS + LOGIC_DIVIDE + 2 + AFTER_PERIODS) * PERIOD + SELECT_DELAY + offset * PERIOD
    params = {"period": PERIOD, "tstep": PERIOD / STEPS_PER_PERIOD, "tstop": tstop, "tarm": ARM_PERIODS * PERIOD,
              "offset": offset * PERIOD, "tafter": AFTER_PERIODS * PERIOD, "vh": vdd / 2}
    text = "".join(f".param {name}={value:.6g}\n.csparam {name}={{{name}}}\n" for name, value in params.items())
    (folder / "run.spice").write_text(text)
    (folder / "selects.spice").write_text(selects(old, new))
    copy_netlists(folder)


def run_ngspice(folder):
    """Run one deck; return its CPU minutes."""
    return run_loop_deck(folder, "switching.sp")[0]


def letters(values):
    return " ".join("E" if value else "L" for value in values)


def offsets_text(entries, count):
    words = []
    for slot, offset in entries[:count]:
        words.append("miss" if slot == 0 else f"{offset * 1e12:+.1f}" + ("" if slot == 1 else f"(+{slot - 1})"))
    return " ".join(words)


def runts_text(found, switch, period=PERIOD):
    if not found:
        return "none"
    return ", ".join(f"{level} {width * 1e12:.0f} ps at {(begin - switch) / period:.2f} T" for begin, width, level in found)


def report(name, old, new, offset, result, minutes):
    """Lines for one run, and its name = value figures."""
    tag = run_name(name, offset)
    fb_missing, fb_extra = result["fb_missing_extra"]
    pad_missing, pad_extra = result["pad_missing_extra"]
    shown = max(result["fb_settled_from"], result["judged_edge"], max(result["wrong"], default=0)) + 1
    lines = [
        f"{tag}: coarse {old[0]} fine {old[1]} to coarse {new[0]} fine {new[1]}, switch {offset:.2f} T after the "
        f"logic's instant; clk_logic {result['logic_delay'] * 1e12:.0f} ps after ck edge 0, selects at mid-rail "
        f"{result['select_delay'] * 1e9:.3f} ns after clk_logic, {result['switch_to_ck'] * 1e12:.0f} ps before "
        f"the next ck edge (edge 1); {minutes:.1f} minutes of CPU",
        f"  fb against ck: {fb_missing} missing, {fb_extra} extra; runts {runts_text(result['fb_runts'], result['switch'])}",
        f"  fb off its settled position at edges 1 to {shown} (ps): {offsets_text(result['fb'], shown)}",
        f"  fb within 1 ps from edge {result['fb_settled_from']}; skew at the detector "
        f"{result['skew_old'] * 1e12:+.2f} ps before, {result['skew_new'] * 1e12:+.2f} ps settled",
        f"  pad against ref_in: {pad_missing} missing, {pad_extra} extra; runts "
        f"{runts_text(result['pad_runts'], result['switch'])}",
        f"  pad off its settled position at edges 1 to {shown} (ps): {offsets_text(result['pad'], shown)}",
        f"  decisions before: {letters(result['before'])}; after, edges 1 to {len(result['after'])}: "
        f"{letters(result['after'])}; settled {letters(result['settled'])}; "
        f"other than settled at {', '.join(map(str, result['wrong'])) or 'no edge'}",
        f"  moving decision: ck edge 6 of the cycle = edge {result['judged_edge']} after the switch, "
        f"taken by clk_capture {result['capture']:.2f} T after it, "
        f"early at the next clk_logic edge {'E' if result['taken'] else 'L'}; "
        f"{'settled' if result['judged_settled'] else 'NOT settled'}",
    ]
    figures = {
        f"{tag}_fb_missing": fb_missing, f"{tag}_fb_extra": fb_extra,
        f"{tag}_pad_missing": pad_missing, f"{tag}_pad_extra": pad_extra,
        f"{tag}_fb_settled_from": result["fb_settled_from"],
        f"{tag}_judged_edge": result["judged_edge"],
        f"{tag}_judged_settled": result["judged_settled"],
    }
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", default="fine_down,fine_up,carry_down,carry_up", help="cases to run")
    parser.add_argument("--instants", default=",".join(str(each) for each in INSTANTS),
                        help="offsets from the logic's instant, in periods")
    parser.add_argument("--no-approaches", dest="approaches", action="store_false",
                        help="leave out the steps into the codes next to the lock from the other side")
    arguments = parser.parse_args(argv)
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    lock = lock_code(corner)
    wanted = arguments.cases.split(",")
    chosen = [case for case in cases(lock) if case[0] in wanted]
    if len(chosen) != len(wanted):
        raise MeasureError(f"unknown case in {arguments.cases}")
    try:
        instants = [float(each) for each in arguments.instants.split(",")]
    except ValueError:
        raise MeasureError(f"unreadable instants {arguments.instants}") from None
    if any(not 0 <= each < 1 for each in instants):
        raise MeasureError("an instant lies outside one period")
    runs = [(name, old, new, offset) for name, old, new in chosen for offset in instants]
    if arguments.approaches:
        runs += [(name, old, new, 0.0) for name, old, new in approaches(lock)]
    for name, old, new, offset in runs:
        write_run(folder / run_name(name, offset), old, new, offset, vdd)

    started = clock.monotonic()
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(run_ngspice, folder / run_name(name, offset)) for name, _, _, offset in runs]
    print(f"switching at {corner}: loop dll at fixed codes, selects switched once through the loop's bridges; "
          f"transistor schematics with estimated wire loads; lock code {lock[0]} {lock[1]}")
    failures, figures, summary, results = [], {}, [], {}
    for (name, old, new, offset), job in zip(runs, jobs):
        try:
            minutes = job.result()
            result = measure(read_table(folder / run_name(name, offset) / "waves.txt"), vdd, offset)
        except MeasureError as error:
            failures.append(f"{run_name(name, offset)}: {error}")
            continue
        lines, numbers = report(name, old, new, offset, result, minutes)
        print("\n".join(lines))
        figures.update(numbers)
        summary.append(result["judged_settled"])
        results[(name, offset)] = result
    print(f"{len(runs)} runs in {(clock.monotonic() - started) / 60:.1f} minutes of wall clock, "
          f"{PROCESSES} at once")
    if arguments.approaches and not failures:
        table = sides(results, lock)
        print("codes next to the lock reached from each side at the logic's instant (settled decisions):")
        for code, entry in table.items():
            print(f"  fine {code}: skew {entry['skew'] * 1e12:+.2f} ps; from below {letters(entry['below'])}; "
                  f"from above {letters(entry['above'])}; {'inside' if entry['held'] else 'outside'} the hold band")
        for code, relation in zip(table, ("down", "lock", "up")):
            figures[f"held_{relation}"] = table[code]["held"]
    for name, value in figures.items():
        print(f"{name} = {value}")
    if summary:
        print(f"moving_decisions_settled = {sum(summary)}")
        print(f"moving_decisions = {len(summary)}")
    if failures:
        raise MeasureError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"switching bench error: {error}", file=sys.stderr)
        sys.exit(1)
