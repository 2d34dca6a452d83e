#!/usr/bin/env python3
"""Bench run times"""
import argparse
import math
import re
import sys
from pathlib import Path

from cutwell import MeasureError

# Files that signoff writes in a run folder as a deck's run or a command bench's run ends
LAST_FILES = {"run.log.cmd": ("run.log", "post.log"), "command.log.cmd": ("command.log",)}

# Lines that ngspice's rusage command prints after a transient, by the table's column
COUNTS = {"Accepted timepoints": "timepoints", "Rejected timepoints": "rejected",
          "Transient iterations": "iterations", "Transient analysis time": "transient_s"}
COUNT_LINE = re.compile(rf"^({'|'.join(COUNTS)})\s*=(.*)$", re.M)


def run_seconds(folder):
    """Time from a run's command file to the last log that it wrote."""
    commands = [name for name in LAST_FILES if (folder / name).is_file()]
    if len(commands) != 1:
        raise MeasureError(f"{folder} has {len(commands)} of run.log.cmd and command.log.cmd, not one")
    command = folder / commands[0]
    ends = [(folder / name).stat().st_mtime for name in LAST_FILES[commands[0]] if (folder / name).is_file()]
    if not ends:
        raise MeasureError(f"{folder} has no {LAST_FILES[commands[0]][0]}")
    seconds = max(ends) - command.stat().st_mtime
    if seconds < 0:
        raise MeasureError(f"{folder} ends before it starts")
    return seconds


def bench_minutes(spec):
    """{bench: (runs, minutes)} summed over the run folders below spec/BENCH/."""
    if not spec.is_dir():
        raise MeasureError(f"no folder {spec}")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if runs:
            found[bench.name] = (len(runs), sum(runs) / 60)
    if not found:
        raise MeasureError(f"no bench runs below {spec}")
    return found


def log_counts(log):
    """The transient's counts and CPU seconds that one ngspice log prints, or None where it prints none."""
    found = {}
    for name, value in COUNT_LINE.findall(log.read_text(errors="replace")):
        if COUNTS[name] in found:
            raise MeasureError(f"{log} prints {name} twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"{log} has a garbled line: {name} ={value}")
        found[COUNTS[name]] = number
    if not found:
        return None
    missing = [name for name, column in COUNTS.items() if column not in found]
    if missing:
        raise MeasureError(f"{log} prints {', '.join(sorted(found))} but no {', '.join(missing)}")
    return found


def run_counts(folder):
    """The counts of a run folder, summed over every log below it that prints them, or None where none does."""
    logs = [counts for counts in map(log_counts, sorted(folder.rglob("*.log"))) if counts]
    if not logs:
        return None
    return {column: sum(counts[column] for counts in logs) for column in COUNTS.values()}


def bench_counts(spec):
    """{bench: (runs counted, counts)} summed over the run folders below spec/BENCH/ whose logs print them."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [counts for counts in map(run_counts, sorted(path for path in bench.iterdir() if path.is_dir())) if counts]
        if runs:
            found[bench.name] = (len(runs), {column: sum(counts[column] for counts in runs) for column in COUNTS.values()})
    return found


def count_cells(runs, counted):
    """Table cells for a bench's counts, blank where no log prints them."""
    if counted is None:
        return ["", "", "", ""]
    counted_runs, counts = counted
    cells = [f"{counts['timepoints']:.0f}", f"{counts['rejected']:.0f}", f"{counts['iterations']:.0f}", f"{counts['transient_s']:.0f}"]
    if counted_runs != runs:
        cells[0] += f" ({counted_runs} of {runs} runs)"
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", type=Path, help="a spec folder of a signoff run, such as build/signoff/cutwell/spec")
    arguments = parser.parse_args()
    print("| configuration | bench | runs | minutes | timepoints | rejected | iterations | transient CPU s |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for spec in arguments.spec:
        counts = bench_counts(spec)
        for bench, (runs, minutes) in bench_minutes(spec).items():
            cells = " | ".join(count_cells(runs, counts.get(bench)))
            print(f"| {spec.parent.name} | {bench} | {runs} | {minutes:.1f} | {cells} |")
            total += minutes
    print(f"bench run time: {total:.1f} minutes in all")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bench times: {error}")
