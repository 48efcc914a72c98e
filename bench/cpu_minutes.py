#!/usr/bin/env python3
"""CPU minutes of each bench run in a signoff run folder: cpu_minutes.py [--without BENCH]... FOLDER.

FOLDER is what `signoff run` or `signoff sim --out` leaves (build/signoff/lenvern). A bench run
is a folder holding run.log (a deck, whose .control prints cpu_minutes through lines.py cpu) or
command.log (a command bench: the model bench prints cpu_minutes, the loop bench "ngspice took
N minutes of CPU"), with its .cmd file beside it. The bench is the folder above the run, the run
a corner or CORNER_sample_N, and anything above that (a fault's folder) is printed with it.
Each run must give exactly one figure. A run without one, or with one that does not read,
fails the whole count, unless its bench is named with --without, which the output then says."""

import re
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")
FIGURE = re.compile(r"^cpu_minutes = (\S+)\s*$")
LOOP = re.compile(r"^ngspice took (\S+) minutes of CPU\b")


class CountError(Exception):
    pass


def run_folders(root):
    """Folders under root that hold a bench run's log or the command line that should have made one."""
    root = Path(root)
    if not root.is_dir():
        raise CountError(f"{root}: no such folder")
    found = {path.parent for name in LOGS for pattern in (name, name + ".cmd") for path in root.rglob(pattern)}
    # A fault's own folder holds signoff's log of the fault beside its patch.log; its bench runs
    # lie below it, in run/.
    return sorted(folder for folder in found if not (folder / "patch.log").is_file())


def run_minutes(folder):
    """The one CPU figure that a run's logs give, in minutes, or None when they give none."""
    figures = []
    for name in LOGS:
        path = Path(folder) / name
        if not path.is_file():
            if (Path(folder) / (name + ".cmd")).is_file():
                raise CountError(f"{path}: missing, though the run was started")
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE.match(line) or LOOP.match(line)
            if not match:
                continue
            try:
                value = float(match.group(1))
            except ValueError:
                raise CountError(f"{path}:{number}: unreadable CPU figure {line.strip()!r}") from None
            if not 0 <= value < 1e4:
                raise CountError(f"{path}:{number}: CPU figure {value} out of range")
            figures.append(value)
    if len(figures) > 1:
        raise CountError(f"{folder}: {len(figures)} CPU figures in {' and '.join(LOGS)}, expected one")
    return figures[0] if figures else None


def count(root, without=()):
    """(group, bench, run, minutes or None) for every run under root, and the runs left out.

    A run whose bench is in without and that gives no figure has None; any other run without a
    figure, and any log that does not read, raises."""
    root = Path(root)
    rows, left_out = [], []
    for folder in run_folders(root):
        relative = folder.relative_to(root)
        if len(relative.parts) < 2:
            raise CountError(f"{folder}: a run folder needs a bench folder above it")
        group = "/".join(relative.parts[:-2])
        bench, run = relative.parts[-2], relative.parts[-1]
        minutes = run_minutes(folder)
        if minutes is None:
            if bench not in without:
                raise CountError(f"{folder}: no CPU figure in {' or '.join(LOGS)}")
            left_out.append(f"{group}/{bench}/{run}".lstrip("/"))
        rows.append((group, bench, run, minutes))
    if not rows:
        raise CountError(f"{root}: no bench run")
    return rows, left_out


def report(rows, left_out):
    """The printed lines: one per run, each bench's sum, and the whole sum."""
    lines = [f"{'group':<28} {'bench':<10} {'run':<14} CPU minutes"]
    sums = {}
    for group, bench, run, minutes in rows:
        lines.append(f"{group or '-':<28} {bench:<10} {run:<14} {'not printed' if minutes is None else f'{minutes:.2f}'}")
        if minutes is not None:
            sums[(group, bench)] = sums.get((group, bench), 0.0) + minutes
    for (group, bench), minutes in sums.items():
        lines.append(f"sum of {f'{group}/' if group else ''}{bench} = {minutes:.2f}")
    if left_out:
        lines.append(f"left out, no CPU figure printed: {', '.join(left_out)}")
    lines.append(f"total_cpu_minutes = {sum(sums.values()):.2f}")
    return lines


def main(argv):
    without, folders = [], []
    arguments = iter(argv[1:])
    for argument in arguments:
        if argument == "--without":
            bench = next(arguments, None)
            if bench is None:
                folders = []
                break
            without.append(bench)
        else:
            folders.append(argument)
    if len(folders) != 1:
        print("usage: cpu_minutes.py [--without BENCH]... FOLDER", file=sys.stderr)
        return 2
    try:
        rows, left_out = count(folders[0], without)
    except CountError as error:
        print(f"cpu_minutes.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows, left_out)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
