"""Closed loop on transistors: run bench/loop.sp at one corner and print the loop figures.

It runs as the command of signoff's loop bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD.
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
STEPS_PER_PERIOD = 50
# longest run in reference cycles; the deck stops HOLD_CYCLES + 2 logic cycles after lock
CYCLES = 480
HOLD_CYCLES = 10
LOGIC_DIVIDE = 8
FINE_PER_COARSE = 10


def need(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff (make loop)")
    return value


def compile_logic(folder, coarse, fine):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", f"-DPRESET_COARSE={coarse}", f"-DPRESET_FINE={fine}",
               "-s", "loop_harness", "-o", str(folder / "logic.vvp"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError("iverilog failed: " + done.stderr.strip()[:400])


def write_deck(folder, vdd):
    deck = (ROOT / "bench" / "loop.sp").read_text().replace("{ROOT}", str(ROOT))
    (folder / "loop.sp").write_text(deck)
    (folder / "run.spice").write_text(
        f".param period={PERIOD:.6g} tstep={PERIOD / STEPS_PER_PERIOD:.6g} tstop={CYCLES * PERIOD:.6g}"
        f" thold={(HOLD_CYCLES + 2) * LOGIC_DIVIDE * PERIOD:.6g}\n")
    for name, source in (("header.spice", need("SIGNOFF_HEADER")), ("cells.spice", need("SIGNOFF_NETLIST"))):
        target = folder / name
        if target.resolve() != Path(source).resolve():
            shutil.copyfile(source, target)


def run_ngspice(folder):
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed (exit {done.returncode}): {' | '.join(bad[:3])}")


def read_decisions(path):
    """The logic's log: the preset cycle and one record a logic cycle."""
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
    if preset is None or not records:
        raise MeasureError(f"{path}: no preset line or no records")
    return preset, records


def lock_summary(preset, records, preset_code, hold_cycles=HOLD_CYCLES):
    """Settling from the preset, whether lock held to the end, and the decisions before lock.

    preset_code is the (coarse, fine) pair that the preset register loaded."""
    after = [record for record in records if record["cycle"] > preset]
    first = next((index for index, record in enumerate(after) if record["locked"]), None)
    if first is None:
        return {"locked": 0}
    held = after[first:]
    actions = [record["action"] for record in after[:first] if record["action"] != "-"]
    last = actions[-3:]
    alternated = int(len(last) == 3 and last[0] != last[1] and last[1] != last[2])
    end = held[-1]
    return {
        "locked": int(all(record["locked"] for record in held) and len(held) > hold_cycles),
        "settle_cycles": held[0]["cycle"] - preset,
        "held_cycles": len(held) - 1,
        "alternated": alternated,
        "lock_time": held[0]["time"],
        "preset_error_steps": abs((end["coarse"] - preset_code[0]) * FINE_PER_COARSE + end["fine"] - preset_code[1]),
    }


def measure(folder, vdd, summary):
    time, (ref, pad, wr, current, _) = waves.load_wrdata(folder / "waves.txt", 5)
    # let the frozen codes settle through the line before judging edges and power
    start, stop = waves.whole_periods(summary["lock_time"] + 4 * PERIOD, time[-1] - PERIOD, PERIOD)
    ref_edges = waves.crossings(time, ref, vdd / 2)
    pad_edges = waves.crossings(time, pad, vdd / 2)
    wr_edges = waves.crossings(time, wr, vdd / 2)
    errors = waves.edge_errors(ref_edges, pad_edges, PERIOD, start, stop)
    skews = waves.edge_errors(pad_edges, wr_edges, PERIOD, start, stop)
    return {
        "phase_error_ps": float(np.mean(errors)) * 1e12,
        "phase_spread_ps": float(np.ptp(errors)) * 1e12,
        "wr_skew_ps": float(np.mean(skews)) * 1e12,
        "power_mw": waves.mean_power(time, current, vdd, start, stop) * 1e3,
        "window_cycles": round((stop - start) / PERIOD),
    }


def presets(corner):
    table = tomllib.loads((ROOT / "tests" / "cases" / "loop_presets.toml").read_text())
    if corner not in table:
        raise MeasureError(f"tests/cases/loop_presets.toml has no preset for corner {corner}")
    return table[corner]["coarse"], table[corner]["fine"]


def main():
    folder = Path(need("SIGNOFF_DIR"))
    corner, vdd = need("SIGNOFF_CORNER"), float(need("SIGNOFF_VDD"))
    coarse, fine = presets(corner)
    compile_logic(folder, coarse, fine)
    write_deck(folder, vdd)
    run_ngspice(folder)
    preset, records = read_decisions(folder / "decisions.txt")
    summary = lock_summary(preset, records, (coarse, fine))
    print(f"loop at {corner}: transistor schematics with estimated wire loads, logic in Icarus; figures from the schematic")
    print(f"locked = {summary['locked']}")
    if not summary["locked"]:
        return 0
    figures = measure(folder, vdd, summary) | summary
    for name in ("phase_error_ps", "phase_spread_ps", "wr_skew_ps", "power_mw", "settle_cycles", "held_cycles",
                 "alternated", "preset_error_steps", "window_cycles"):
        value = figures[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"loop bench error: {error}", file=sys.stderr)
        sys.exit(1)
