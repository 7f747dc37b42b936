"""Largest change of vavg - venv at the kept decisions between two runs of one record."""

import sys
from pathlib import Path

import numpy as np

DECISIONS = "decisions.txt"
COLUMNS = ("time_us", "bit", "difference_mv")


def write_decisions(path, times, bits, differences):
    """One line per kept decision: time (us), bit, vavg - venv (mV)."""
    rows = np.column_stack([np.asarray(times, float) * 1e6, np.asarray(bits, float),
                            np.asarray(differences, float) * 1e3])
    np.savetxt(path, rows, fmt=["%.4f", "%d", "%.4f"], header=" ".join(COLUMNS))


def read_decisions(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such decisions file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(COLUMNS):
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable line ({error})") from None
    if rows.shape[0] == 0 or rows.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: no decisions, or not {len(COLUMNS)} columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: value that is not finite")
    return rows


def largest_change(reference, tighter):
    """Largest |difference| change (mV) between two runs that kept the same decisions."""
    if reference.shape != tighter.shape:
        raise ValueError(f"{len(reference)} decisions against {len(tighter)}")
    if np.any(np.abs(reference[:, 0] - tighter[:, 0]) > 1e-3) or np.any(reference[:, 1] != tighter[:, 1]):
        raise ValueError("the runs kept decisions at different times or bits")
    return float(np.max(np.abs(tighter[:, 2] - reference[:, 2])))


def find_decisions(folder):
    """Each decisions file under a run folder, keyed by its path inside the folder."""
    found = {path.parent.relative_to(folder).as_posix(): path
             for path in sorted(Path(folder).rglob(DECISIONS))}
    if not found:
        raise FileNotFoundError(f"{folder}: no {DECISIONS}")
    return found


def compare_runs(bench_folder, tighter_folder):
    """Largest change for each record that both runs made; both must hold the same records."""
    bench, tighter = find_decisions(bench_folder), find_decisions(tighter_folder)
    if bench.keys() != tighter.keys():
        raise ValueError(f"the runs hold different records: {sorted(bench)} against {sorted(tighter)}")
    return {name: largest_change(read_decisions(bench[name]), read_decisions(tighter[name]))
            for name in bench}


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m viodemod.tolerance BENCH_RUN TIGHTER_RUN")
    changes = compare_runs(argv[1], argv[2])
    for name, change in changes.items():
        print(f"{name}: {change:.4f} mV")
    worst = max(changes.values())
    print(f"tolerance_change_mv = {worst:.4f}")
    print(f"converged = {int(worst < 1.0)}")


if __name__ == "__main__":
    main(sys.argv)
