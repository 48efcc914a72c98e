"""Closed loop on transistors: run bench/loop.sp at one corner and print the loop figures.

It runs as the command of signoff's loop benches, which set SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD, with its mode as its argument:

    carry   from a preset two or three fine moves before a carry that lands near the lock (CI)
    whole   from a preset twelve fine steps or more above the lock (make loop)
    reset   from reset, the search starting at coarse 0, fine 3 (make loop-crossings)

After a preset run the model replays the same preset (bench/model.py, agreement) for
model_error_pct. Every mode measures the locked loop with the same code.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.25e-9
# A 5 ps step. At 2.5 ps the phase error came out 1.2 ps (tt) and 0.5 ps (ss) lower, and ff
# locked one fine code higher, for 3.4 times the CPU time, which CI's time does not allow.
STEPS_PER_PERIOD = 250
# Longest run of each mode in reference cycles; a run that locks stops STOP_PERIODS after
# mon_en rises, two logic cycles after lock. The model locks in 19 to 25 logic cycles
# from the carry presets, in 46 to 52 from the whole ones and in 23 to 41 from reset.
MODES = {"carry": 400, "whole": 520, "reset": 640}
PRESETS = ROOT / "tests" / "cases" / "loop_presets.toml"
LOGIC_DIVIDE = 8
FINE_PER_COARSE = 10
# the loop's code range, which the preset registers clamp to; reset leaves the codes at the
# search's start
COARSE_TOP = 25
FINE_LOW, FINE_HIGH = 3, 15
RESET_CODE = (0, FINE_LOW)
# A carry preset lies this many fine moves before its carry's landing code, counting the
# carry, and the landing code within CARRY_NEAR codes of the lock code.
CARRY_MOVES = (2, 3)
CARRY_NEAR = 2
# an unlocked run reports the actions and the pad's phase over its last logic cycle
LAST_ACTIONS = 8

# Lock is held for one logic cycle with the monitor copy off (mon_en rises one cycle after
# locked) and then for the skip and the window with it on. When mon_en rises, vdd_copy falls
# about 0.15 V to the running copy's level; the skip is the two logic cycles whose decisions
# the monitor drops, and the bench checks that the rail settled within it.
HOLD_CYCLES = 2
SKIP_PERIODS = 2 * LOGIC_DIVIDE
WINDOW_PERIODS = LOGIC_DIVIDE
# vdd_copy counts as settled from the first period after mon_en rises whose mean, and every
# later one's, lies within this of the mean over the run's last whole period
COPY_SETTLE_MV = 1.0
# the run stops one period after the window with mon_en high
STOP_PERIODS = SKIP_PERIODS + WINDOW_PERIODS + 1

# the copy runs one window in eight at the monitor's smallest idle gap of seven windows
COPY_SHARE = 1 / 8
# The first reference edges of each stay at a code that the pad is not taken from: the eight
# of the cycle in which the codes changed and two of the next. At ss after a carry, and at ss,
# 1.71 V, -40 C after a fine step, the pad was still 8 and 7 ps off at the change's edge 7
# and within 0.8 ps from edge 2 of the next cycle (loop runs of 2026-12-24).
SETTLE_EDGES = 10
# the phase error printed when a code of the lock pair has no settled pad edge: half a period
UNMEASURED_PHASE_PS = PERIOD / 2 * 1e12


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff (make loop)")
    return value


def compile_logic(folder, preset_code):
    """The harness and logic in Icarus; preset_code None leaves the preset unloaded."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if preset_code is None:
        parameters = ["-Ploop_harness.PRESET_LOAD=0"]
    else:
        parameters = [f"-Ploop_harness.PRESET_COARSE={preset_code[0]}",
                      f"-Ploop_harness.PRESET_FINE={preset_code[1]}"]
    command = ["iverilog", "-g2012", *parameters, "-s", "loop_harness", "-o", str(folder / "logic.vvp"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError("iverilog failed: " + done.stderr.strip()[:400])


def rail_starts(corner, path=PRESETS):
    """Start levels of the rails as deck parameters: at the corner's lock code (lock_codes.toml),
    or for a corner that file does not hold, from the presets file's [rails.CORNER] table."""
    import model

    try:
        codes = tomllib.loads(model.LOCK_CODES.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{model.LOCK_CODES}: {error}") from None
    if isinstance(codes.get(corner), dict):
        return model.rail_starts(corner)
    entry = read_presets(path).get("rails", {}).get(corner)
    if not isinstance(entry, dict):
        raise MeasureError(f"neither lock_codes.toml nor {Path(path).name} [rails] holds corner {corner}")
    starts = {}
    for rail in model.RAILS:
        level = entry.get(rail)
        if type(level) is not float or not 1.0 <= level <= 2.0:
            raise MeasureError(f"{Path(path).name}: rails.{corner} needs {rail}, the rail's level in volts (1.0 to 2.0)")
        starts[rail.replace("vdd_", "v") + "0"] = level
    return starts


def write_deck(folder, corner, cycles):
    """The deck and its run.spice, with the rails at their start levels."""
    deck = (ROOT / "bench" / "loop.sp").read_text().replace("{ROOT}", str(ROOT))
    (folder / "loop.sp").write_text(deck)
    rails = " ".join(f"{name}={level:.6g}" for name, level in rail_starts(corner).items())
    (folder / "run.spice").write_text(
        f".param period={PERIOD:.6g} tstep={PERIOD / STEPS_PER_PERIOD:.6g} tstop={cycles * PERIOD:.6g}"
        f" thold={STOP_PERIODS * PERIOD:.6g} {rails}\n")
    copy_netlists(folder)


def copy_netlists(folder):
    """signoff's model header and cells netlist into the run folder, for the deck's .include."""
    for name, source in (("header.spice", need("SIGNOFF_HEADER")), ("cells.spice", need("SIGNOFF_NETLIST"))):
        target = folder / name
        if target.resolve() != Path(source).resolve():
            shutil.copyfile(source, target)


def run_ngspice(folder, deck="loop.sp"):
    """Run the deck; return the CPU minutes it took and its largest memory, in MB."""
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted", line)]
    if returncode or bad:
        raise MeasureError(f"{Path(folder).name}: ngspice failed (exit {returncode}): {' | '.join(bad[:3])}")
    return (usage.ru_utime + usage.ru_stime) / 60, usage.ru_maxrss / 1024


def read_decisions(path, preset_line=True):
    """The logic's log: the preset cycle and one record a logic cycle. A log of a run from reset
    has no preset line (preset_line False), and its preset cycle is given as -1."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    preset, records = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "preset" and len(words) == 2 and words[1].isdigit():
            preset = int(words[1])
            continue
        if len(words) != 7 or words[3] not in ("U", "D", "-") or not all(w.lstrip("-").isdigit() for w in words[:3] + words[4:]):
            raise MeasureError(f"{path}:{number}: unreadable record {line!r}")
        cycle, time_ps, early, action, coarse, fine, locked = words
        records.append({"cycle": int(cycle), "time": int(time_ps) * 1e-12, "early": int(early), "action": action,
                        "coarse": int(coarse), "fine": int(fine), "locked": int(locked)})
    if preset_line != (preset is not None) or not records:
        raise MeasureError(f"{path}: {'no' if preset_line else 'a'} preset line, or no records")
    return (preset if preset_line else -1), records


def lock_summary(preset, records, preset_code, hold_cycles=HOLD_CYCLES):
    """Settling from the preset, whether lock held to the end of the log, and the decisions before lock.

    preset_code is the (coarse, fine) pair that the preset register loaded."""
    after = [record for record in records if record["cycle"] > preset]
    first = next((index for index, record in enumerate(after) if record["locked"]), None)
    if first is None:
        return {"locked": 0}
    held = after[first:]
    actions = [record["action"] for record in after[:first] if record["action"] != "-"]
    last = actions[-3:]
    alternated = int(len(last) == 3 and last[0] != last[1] and last[1] != last[2])
    # U U D D or D D U U, the dither around a code inside the detector's window
    pairs = actions[-4:]
    paired = int(not alternated and len(pairs) == 4 and pairs[0] == pairs[1] and pairs[1] != pairs[2]
                 and pairs[2] == pairs[3])
    end = held[-1]
    return {
        "locked": int(all(record["locked"] for record in held) and len(held) >= hold_cycles),
        "settle_cycles": held[0]["cycle"] - preset,
        "held_cycles": len(held) - 1,
        "alternated": alternated,
        "paired": paired,
        "lock_code": (end["coarse"], end["fine"]),
        "preset_error_steps": abs((end["coarse"] - preset_code[0]) * FINE_PER_COARSE + end["fine"] - preset_code[1]),
    }


def unlocked_summary(preset, records, preset_code):
    """What a run that did not hold lock shows: its fine actions after the preset and where they left the codes."""
    after = [record for record in records if record["cycle"] > preset]
    if not after:
        raise MeasureError("no logged cycle after the preset")
    actions = "".join(record["action"] for record in after if record["action"] != "-")
    end = after[-1]
    return {
        "logged_cycles": len(after),
        "fine_actions": len(actions),
        "up_actions": actions.count("U"),
        "down_actions": actions.count("D"),
        "last_actions": actions[-LAST_ACTIONS:],
        "last_code": (end["coarse"], end["fine"]),
        "moved_steps": (end["coarse"] - preset_code[0]) * FINE_PER_COARSE + end["fine"] - preset_code[1],
        "locked_cycles": sum(record["locked"] for record in after),
    }


def end_phase_error(time, ref, pad, vdd, period=PERIOD):
    """Mean pad error over the last logic cycle of the run, in s."""
    start = time[-1] - LOGIC_DIVIDE * period
    if start < time[0]:
        raise MeasureError("the run is shorter than one logic cycle")
    errors = waves.edge_errors(waves.crossings(time, ref, vdd / 2), waves.crossings(time, pad, vdd / 2),
                               period, start, time[-1] - period / 2)
    return float(np.mean(errors))


def report_unlocked(preset, records, preset_code, time, vectors, vdd):
    """Print the figures of a run that did not hold lock. The pad's error is printed when it can
    be measured; a pad with no edges near the reference's is said to be so."""
    summary = unlocked_summary(preset, records, preset_code)
    print("last code {} {}, moved {:+d} fine steps from the start".format(*summary["last_code"],
                                                                          summary["moved_steps"]))
    print(f"last fine actions {summary['last_actions'] or 'none'}")
    for name in ("logged_cycles", "fine_actions", "up_actions", "down_actions", "locked_cycles"):
        print(f"{name} = {summary[name]}")
    try:
        print(f"end_phase_error_ps = {end_phase_error(time, vectors[0], vectors[1], vdd) * 1e12:.4g}")
    except MeasureError as error:
        print(f"no pad error over the last logic cycle: {error}")
    return summary


def lock_held(time, locked, vdd):
    """1 when locked rose during the run and never fell again."""
    rises = waves.crossings(time, locked, vdd / 2, rising=True)
    if rises.size == 0:
        return 0
    falls = waves.crossings(time, locked, vdd / 2, rising=False)
    return int(not np.any(falls > rises[0]))


def halves(time, locked, mon_en, vdd, period=PERIOD):
    """The two windows of one logic cycle after lock: the last before mon_en rises, and one after it has settled.

    Returns (lock_time, on_time, (low_start, low_stop), (high_start, high_stop))."""
    rises = waves.crossings(time, locked, vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasureError("locked never rose")
    lock_time = rises[0]
    if np.interp(lock_time, time, mon_en) > vdd / 2:
        raise MeasureError("mon_en was already high when locked rose")
    on = waves.crossings(time, mon_en, vdd / 2, rising=True)
    on = on[on > lock_time]
    if on.size == 0:
        raise MeasureError("mon_en never rose after lock")
    on_time = on[0]
    off = waves.crossings(time, mon_en, vdd / 2, rising=False)
    if np.any(off > on_time):
        raise MeasureError("mon_en fell again before the end of the run")
    low = (on_time - WINDOW_PERIODS * period, on_time)
    high = (on_time + SKIP_PERIODS * period, on_time + (SKIP_PERIODS + WINDOW_PERIODS) * period)
    if low[0] < lock_time:
        raise MeasureError("mon_en rose less than one logic cycle after lock")
    if high[1] > time[-1]:
        raise MeasureError("the run ended before a settled logic cycle with mon_en high")
    return lock_time, on_time, low, high


def copy_settle(time, copy, on_time, period=PERIOD, tolerance_mv=COPY_SETTLE_MV):
    """Whole periods after mon_en rises until vdd_copy has settled, and its final level.

    The rail is averaged over each reference period from on_time; it has settled from the
    first period whose mean, and every later one's, lies within tolerance_mv of the last whole
    period's mean."""
    count = int((time[-1] - on_time) // period)
    if count < 2:
        raise MeasureError("the run ended less than two periods after mon_en rose")
    means = []
    for k in range(count):
        inside = (time >= on_time + k * period) & (time < on_time + (k + 1) * period)
        if not np.any(inside):
            raise MeasureError(f"no vdd_copy samples in period {k} after mon_en rose")
        means.append(float(np.mean(copy[inside])))
    final = means[-1]
    outside = [k for k, mean in enumerate(means) if abs(mean - final) * 1e3 > tolerance_mv]
    return (outside[-1] + 1 if outside else 0), final


def larger(first, second):
    """Whichever of two signed figures has the larger magnitude."""
    return first if abs(first) >= abs(second) else second


def cycle_power(copy_off, copy_on, share=COPY_SHARE):
    """Mean power over a monitor cycle in which the copy runs `share` of the time."""
    if not 0 <= share <= 1:
        raise MeasureError(f"copy share {share} lies outside 0..1")
    return copy_off + (copy_on - copy_off) * share


def further(first, second, centre=50.0):
    """Whichever of two figures lies further from centre."""
    return first if abs(first - centre) >= abs(second - centre) else second


def measure(time, vectors, vdd, supply_dqs=None):
    """The locked tail's figures from the saved vectors: ref_in, dqs_pad, clk_wr, i(vcore), locked,
    mon_en, vdd_copy and vdd_line. The window with mon_en high must start after vdd_copy has
    settled. Duty cycles are taken at half of each output's supply: vdd_dqs for dqs_pad
    (supply_dqs, vdd when not given) and vdd for clk_wr."""
    ref, pad, wr, current, locked, mon_en, copy, line = vectors
    supply_dqs = vdd if supply_dqs is None else supply_dqs
    _, on_time, low, high = halves(time, locked, mon_en, vdd)
    settle, _ = copy_settle(time, copy, on_time)
    if on_time + settle * PERIOD > high[0]:
        raise MeasureError(f"vdd_copy settled {settle} periods after mon_en rose, after the window with mon_en high "
                           f"starts ({SKIP_PERIODS} periods)")

    def level(rail, window):
        inside = (time >= window[0]) & (time < window[1])
        return float(np.mean(rail[inside]))
    ref_edges = waves.crossings(time, ref, vdd / 2)
    pad_edges = waves.crossings(time, pad, supply_dqs / 2)
    wr_edges = waves.crossings(time, wr, vdd / 2)
    errors = [waves.edge_errors(ref_edges, pad_edges, PERIOD, *window) for window in (low, high)]
    skews = np.concatenate([waves.edge_errors(pad_edges, wr_edges, PERIOD, *window) for window in (low, high)])
    power_off, power_on = (waves.mean_power(time, current, vdd, *window) for window in (low, high))
    error_low, error_high = (float(np.mean(each)) for each in errors)
    duty_dqs = waves.duty_cycle(time, pad, supply_dqs / 2, (low, high))
    duty_wr = waves.duty_cycle(time, wr, vdd / 2, (low, high))
    return {
        "phase_error_mon_low_ps": error_low * 1e12,
        "phase_error_mon_high_ps": error_high * 1e12,
        "phase_error_mon_shift_ps": (error_high - error_low) * 1e12,
        "phase_spread_ps": max(float(np.ptp(each)) for each in errors) * 1e12,
        "wr_skew_ps": float(np.mean(skews)) * 1e12,
        "duty_dqs_pct": duty_dqs,
        "duty_wr_pct": duty_wr,
        "duty_pct": further(duty_dqs, duty_wr),
        "power_mw": cycle_power(power_off, power_on) * 1e3,
        "power_copy_on_mw": power_on * 1e3,
        "power_copy_off_mw": power_off * 1e3,
        "copy_settle_periods": settle,
        "copy_rail_step_mv": (level(copy, high) - level(copy, low)) * 1e3,
        "copy_rail_offset_mv": (level(copy, high) - level(line, high)) * 1e3,
        "line_rail_step_mv": (level(line, high) - level(line, low)) * 1e3,
        "tail_windows": (low, high),
    }


def cycle_edges(record, ref_edges):
    """Reference edges 0 to 7 of a logged cycle, or None where the run does not hold them all.

    The record is logged at the falling clk_logic edge, between the cycle's edges 4 and 5."""
    after = int(np.searchsorted(ref_edges, record["time"], side="right"))
    if after < 5 or after + 3 > ref_edges.size:
        return None
    return ref_edges[after - 5:after + 3]


def settled_edges(records, code, ref_edges, after=-1):
    """The reference edges at which the pad shows `code` settled, over the unlocked records after
    cycle `after`: every edge of each stay at the code but its first SETTLE_EDGES."""
    chosen, previous, stay = [], None, 0
    for record in records:
        here = (record["coarse"], record["fine"])
        stay = stay + 1 if here == previous else 0
        previous = here
        if record["cycle"] > after and not record["locked"] and here == tuple(code):
            edges = cycle_edges(record, ref_edges)
            if edges is not None:
                chosen.extend(edges[max(0, SETTLE_EDGES - LOGIC_DIVIDE * stay):])
    return np.array(chosen)


def pair_phase(records, pair, frozen, ref_edges, pad_edges, tail, after=-1, period=PERIOD):
    """Mean pad error at each code of the lock pair, in s, and the edges it rests on.

    The dither before lock gives each code its settled edges (settled_edges()); the frozen code
    adds every edge of the locked tail's windows. Returns one (code, mean or None, dither
    edges, tail edges) a code; a code with no edge has None."""
    result = []
    for code in pair:
        errors = []
        for edge in settled_edges(records, code, ref_edges, after):
            errors.extend(waves.edge_errors(ref_edges, pad_edges, period, edge, edge))
        dither = len(errors)
        if tuple(code) == tuple(frozen):
            for window in tail:
                errors.extend(waves.edge_errors(ref_edges, pad_edges, period, *window))
        result.append((tuple(code), float(np.mean(errors)) if errors else None, dither, len(errors) - dither))
    return result


def pair_error(codes):
    """phase_error_ps: the largest in magnitude of the codes' means, in ps, and a reason when a
    code has no settled edge, in which case the figure is UNMEASURED_PHASE_PS."""
    missing = [code for code, mean, _, _ in codes if mean is None]
    if missing:
        return UNMEASURED_PHASE_PS, "no settled pad edge at code {} {}".format(*missing[0])
    worst = codes[0][1]
    for _, mean, _, _ in codes[1:]:
        worst = larger(worst, mean)
    return worst * 1e12, None


def judged_codes(pair, frozen, paired):
    """The codes whose pad error phase_error_ps judges: the lock pair, and on a freeze by U U D D
    or D D U U both neighbours of the middle code, since the loop turned at each of them."""
    if not paired:
        return pair
    from model import fine_move

    return fine_move(frozen, False), tuple(frozen), fine_move(frozen, True)


def read_presets(path=PRESETS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def presets(corner, kind, path=PRESETS):
    """The corner's preset codes of one kind (carry or whole). The registers would clamp a code
    outside the loop's range, and the run would then start from another code than the one it
    names, so such a code is an error."""
    table = read_presets(path).get(kind)
    entry = table.get(corner) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise MeasureError(f"{Path(path).name} has no {kind} preset for corner {corner}")
    coarse, fine = entry.get("coarse"), entry.get("fine")
    for name, value, low, high in (("coarse", coarse, 0, COARSE_TOP), ("fine", fine, FINE_LOW, FINE_HIGH)):
        if type(value) is not int or not low <= value <= high:
            raise MeasureError(f"{Path(path).name}: {kind} {corner} {name} preset {value!r} is not a code from {low} to {high}")
    return coarse, fine


def position(code):
    """A code's place in fine codes, where a carry is one code: coarse times ten plus fine."""
    return code[0] * FINE_PER_COARSE + code[1]


def carry_path(preset, lock):
    """The codes that the fine counter passes from preset until it first meets the lock pair,
    carries included, and the number of the move that carried first (None if none).

    lock is the pair's early code L. From above the loop first reads early at L's place; from
    below it reads late only at L + 1's, so a path from below ends one code past L. Both
    representations of a place count, since a place within the fine range's overlap has two."""
    from model import fine_move

    up = position(preset) <= position(lock)
    end = position(lock) + 1 if up else position(lock)
    path, carried = [tuple(preset)], None
    while position(path[-1]) != end:
        code = fine_move(path[-1], up)
        if not 0 <= code[0] <= COARSE_TOP:
            raise MeasureError(f"the way from {preset} to {lock} leaves the coarse codes")
        if code[0] != path[-1][0] and carried is None:
            carried = len(path)
        path.append(code)
    return path, carried


def carry_presets(lock, near=CARRY_NEAR):
    """Every preset whose CARRY_MOVES-th move towards lock is a carry landing within near codes
    of it, fewer moves first."""
    chosen = []
    for coarse in range(COARSE_TOP + 1):
        for fine in range(FINE_LOW, FINE_HIGH + 1):
            if position((coarse, fine)) == position(lock):
                continue
            path, carried = carry_path((coarse, fine), lock)
            if carried in CARRY_MOVES and abs(position(path[carried]) - position(lock)) <= near:
                chosen.append((carried, (coarse, fine)))
    return [code for _, code in sorted(chosen)]


def model_agreement(folder, preset, records, preset_code, time, vectors, vdd, minutes):
    """model_error_pct from the model bench's agreement().

    The model replays the preset with the corner's committed tables, copied into folder, a
    folder of its own so that its logs do not overwrite the transistor run's; minutes are the
    table decks' CPU minutes, none here."""
    from model import agreement

    figures = agreement(folder, preset, records, preset_code, time, vectors[0], vectors[1], vdd, PERIOD, minutes)
    print("model against transistors: corrected {:.1f} ps from cycle {} to the lock pair in cycle {}, worst at "
          "cycle {}, committed tables".format(figures["step_ps"], figures["first_cycle"], figures["last_cycle"],
                                             figures["worst_cycle"]))
    pair, model_pair = figures["pair"], figures["model_pair"]
    print("lock pair: transistors {} {} and {} {}, model {}".format(
        *pair[0], *pair[1], "none" if model_pair is None else "{} {} and {} {}".format(*model_pair[0], *model_pair[1])))
    if figures["mismatch"]:
        print(f"the runs froze at different pairs ({figures['mismatch']}), so model_error_pct is given as at least "
              f"{figures['model_error_pct']:.4g}")
    apart = figures["apart"]
    if apart:
        widest = max(apart, key=lambda entry: abs(entry[3]))
        print("codes apart in {} cycles, at most {} fine steps (model longer when positive) in cycle {}: "
              "transistors {} {}, model {} {}".format(len(apart), widest[3], widest[0], *widest[1], *widest[2]))
        for cycle, ours, theirs, gap in apart:
            print(f"  cycle {cycle}: transistors {ours[0]} {ours[1]}, model {theirs[0]} {theirs[1]}, {gap:+d}")
    else:
        print("codes apart in 0 cycles")
    return figures["model_error_pct"]


def start_of(mode, corner):
    """The preset codes of a mode at corner, or None for a run from reset."""
    if mode == "reset":
        return None
    return presets(corner, mode)


LOCKED_FIGURES = ("phase_error_ps", "phase_error_mon_low_ps", "phase_error_mon_high_ps", "phase_error_mon_shift_ps",
                  "phase_spread_ps", "wr_skew_ps", "duty_dqs_pct", "duty_wr_pct", "duty_pct", "power_mw",
                  "power_copy_on_mw", "power_copy_off_mw", "copy_settle_periods", "copy_rail_step_mv",
                  "copy_rail_offset_mv", "line_rail_step_mv", "settle_cycles", "held_cycles", "alternated", "paired")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        raise MeasureError(f"give the mode, one of {', '.join(MODES)}")
    mode = arguments[0]
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    preset_code = start_of(mode, corner)
    start_code = RESET_CODE if preset_code is None else preset_code
    compile_logic(folder, preset_code)
    write_deck(folder, corner, MODES[mode])

    # The model's tables are the committed ones, which make test checks against the model
    # bench's own measurement at each corner (bench/tables_check.py).
    tables = ROOT / "tests" / "cases" / f"tables_{corner}.txt"
    if preset_code is not None:
        if not tables.is_file():
            raise MeasureError(f"{tables}: no such file")
        (folder / "model").mkdir(parents=True, exist_ok=True)
        shutil.copyfile(tables, folder / "model" / "tables.txt")
    cpu_minutes, memory_mb = run_ngspice(folder)
    preset, records = read_decisions(folder / "decisions.txt", preset_code is not None)
    summary = lock_summary(preset, records, start_code)
    time, vectors = waves.load_wrdata(folder / "waves.txt", 8)
    print(f"loop at {corner}, {mode} mode: transistor schematics with estimated wire loads, logic in Icarus; "
          f"figures from the schematic")
    print(f"ngspice took {cpu_minutes:.1f} minutes of CPU and {memory_mb:.0f} MB at most, {time[-1] * 1e9:.0f} ns simulated")
    print("start from reset at {} {}".format(*start_code) if preset_code is None else "preset {} {}".format(*start_code))
    locked = summary["locked"] and lock_held(time, vectors[4], vdd)
    print(f"locked = {int(locked)}")
    if not locked:
        # The lock row fails on this figure; the run itself did not.
        report_unlocked(preset, records, start_code, time, vectors, vdd)
        return 0
    print("lock code {} {}".format(*summary["lock_code"]))
    figures = measure(time, vectors, vdd) | summary
    from model import lock_pair

    pair = lock_pair(records, preset)
    ref_edges = waves.crossings(time, vectors[0], vdd / 2)
    pad_edges = waves.crossings(time, vectors[1], vdd / 2)
    judged = judged_codes(pair, summary["lock_code"], summary["paired"])
    codes = pair_phase(records, judged, summary["lock_code"], ref_edges, pad_edges, figures["tail_windows"], preset)
    for code, mean, dither, tail in codes:
        shown = "no settled edge" if mean is None else f"{mean * 1e12:+.2f} ps"
        print(f"phase error at code {code[0]} {code[1]}: {shown}, over {dither} settled edges of the dither "
              f"and {tail} of the locked tail")
    figures["phase_error_ps"], reason = pair_error(codes)
    if reason:
        print(f"{reason}: phase_error_ps is given as half a period")
    for name in LOCKED_FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if preset_code is not None:
        print(f"preset_error_steps = {summary['preset_error_steps']}")
    sys.stdout.flush()

    if preset_code is None:
        print("from reset the model comparison is not made: the model replays preset starts only")
        return 0
    error = model_agreement(folder / "model", preset, records, preset_code, time, vectors, vdd, {})
    print(f"model_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"loop bench error: {error}", file=sys.stderr)
        sys.exit(1)
