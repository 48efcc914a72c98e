"""Committed model tables against the ones the model bench just measured.

The loop bench replays its preset in the model with the committed tables
(tests/cases/tables_CORNER.txt) instead of measuring its own, so make test runs this after
signoff: each corner's tables from the model bench's run folder must equal the committed ones
within TOLERANCE. Usage: python3 bench/tables_check.py RUN_FOLDER (signoff's spec/model folder).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import MeasureError, table_differences  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
# the tables print four decimals; a circuit change moves them by picoseconds
TOLERANCE = 0.05


def check(folder, committed_folder=ROOT / "tests" / "cases"):
    """Print each corner's largest difference; return the corners that differ by more than TOLERANCE."""
    stale = []
    for corner in CORNERS:
        name, fresh, committed = table_differences(Path(folder) / corner / "tables.txt",
                                                   Path(committed_folder) / f"tables_{corner}.txt")
        print(f"tables_{corner}: largest difference {fresh - committed:+.4f} at {name} "
              f"(measured {fresh:.4f}, committed {committed:.4f})")
        if abs(fresh - committed) > TOLERANCE:
            stale.append(corner)
    return stale


def main(argv):
    if len(argv) != 2:
        print("usage: tables_check.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        stale = check(argv[1])
    except MeasureError as error:
        print(f"tables_check: {error}", file=sys.stderr)
        return 1
    if stale:
        print(f"tables_check: the committed tables of {', '.join(stale)} are stale: run make tables", file=sys.stderr)
        return 1
    print("tables_check: committed tables match the model bench's")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
