"""CPU ledger of a signoff run: each bench run's start, end and ngspice step counts, as an RST table."""

import argparse
import re
import sys
from pathlib import Path

ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\S+)\s*$", re.M)
ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\S+)\s*$", re.M)


class LedgerError(Exception):
    pass


def counts(folder):
    """Accepted timepoints and transient iterations summed over every ngspice log of a run, or None."""
    timepoints = iterations = None
    for log in sorted(folder.rglob("*.log")):
        text = log.read_text(errors="replace")
        for pattern, name in ((ACCEPTED, "timepoints"), (ITERATIONS, "iterations")):
            for found in pattern.findall(text):
                if not found.isdigit():
                    raise LedgerError(f"{log}: {name} reads {found!r}")
                if name == "timepoints":
                    timepoints = (timepoints or 0) + int(found)
                else:
                    iterations = (iterations or 0) + int(found)
    return timepoints, iterations


def run_times(folder):
    """(start, end) of a run: its command line's file as written at launch, and its last file."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        raise LedgerError(f"{folder} holds no file")
    launched = [path.stat().st_mtime for path in files if path.suffix == ".cmd"]
    start = min(launched) if launched else min(path.stat().st_mtime for path in files)
    return start, max(path.stat().st_mtime for path in files)


def runs(spec):
    """One row a run folder under spec/BENCH/CORNER: name, start, end, timepoints, iterations."""
    if not spec.is_dir():
        raise LedgerError(f"{spec} is missing")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            start, end = run_times(run)
            rows.append((f"{bench.name}/{run.name}", start, end, *counts(run)))
    if not rows:
        raise LedgerError(f"{spec} holds no run")
    return rows


def table(rows):
    first = min(start for _, start, _, _, _ in rows)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Run", "     - Start (min)", "     - End (min)",
             "     - Minutes", "     - Timepoints", "     - Iterations"]
    for name, start, end, timepoints, iterations in sorted(rows, key=lambda row: row[1]):
        lines += [f"   * - {name}", f"     - {(start - first) / 60:.1f}", f"     - {(end - first) / 60:.1f}",
                  f"     - {(end - start) / 60:.1f}",
                  f"     - {timepoints if timepoints is not None else 'not printed'}",
                  f"     - {iterations if iterations is not None else 'not printed'}"]
    return "\n".join(lines)


def summary(rows):
    first = min(start for _, start, _, _, _ in rows)
    last = max(end for _, _, end, _, _ in rows)
    longest = max(rows, key=lambda row: row[2] - row[1])
    return {"span_minutes": (last - first) / 60, "cpu_minutes": sum(end - start for _, start, end, _, _ in rows) / 60,
            "longest_minutes": (longest[2] - longest[1]) / 60, "longest_run": longest[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="build/signoff/NAME/spec of a signoff run")
    arguments = parser.parse_args(argv)
    try:
        rows = runs(arguments.spec)
    except (OSError, LedgerError) as error:
        print(f"ledger: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print()
    for name, value in summary(rows).items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
