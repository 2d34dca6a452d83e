#!/usr/bin/env python3
"""Bench run times"""
import argparse
import sys
from pathlib import Path

from cutwell import MeasureError

# Files that signoff writes in a run folder as a deck's run or a command bench's run ends
LAST_FILES = {"run.log.cmd": ("run.log", "post.log"), "command.log.cmd": ("command.log",)}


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", type=Path, help="a spec folder of a signoff run, such as build/signoff/cutwell/spec")
    arguments = parser.parse_args()
    print("| configuration | bench | runs | minutes |")
    print("|---|---|---|---|")
    total = 0.0
    for spec in arguments.spec:
        for bench, (runs, minutes) in bench_minutes(spec).items():
            print(f"| {spec.parent.name} | {bench} | {runs} | {minutes:.1f} |")
            total += minutes
    print(f"bench run time: {total:.1f} minutes in all")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bench times: {error}")
