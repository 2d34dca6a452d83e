#!/usr/bin/env python3
"""cutwell_seq testbench and reset test under Icarus"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cutwell import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["cutwell_seq_tb", "cutwell_seq_reset_tb"]


def failures_in(bench, output):
    """The failure count from a bench's closing line, 'BENCH: N checks, ... M failures'."""
    pattern = re.compile(rf"^{re.escape(bench)}: (\d+) checks, (?:.*, )?(\d+) failures$", re.MULTILINE)
    found = pattern.findall(output)
    if len(found) != 1:
        raise MeasureError(f"{bench} printed {len(found)} closing lines, not one")
    checks, failures = (int(number) for number in found[0])
    if checks == 0:
        raise MeasureError(f"{bench} checked nothing")
    return failures


def run_bench(bench, rtl, work):
    """Compile and run one bench, echoing its output, and return its failure count."""
    executable = work / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), str(rtl),
                               str(ROOT / "tb" / f"{bench}.sv")], capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on {bench} with code {compiled.returncode}")

    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, cwd=work)
    print(ran.stdout + ran.stderr, end="")
    if ran.returncode != 0:
        raise MeasureError(f"vvp failed on {bench} with code {ran.returncode}")
    return failures_in(bench, ran.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "cutwell_seq.sv")
    arguments = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")

    total = 0
    for bench in BENCHES:
        print(f"logic: running {bench}", flush=True)
        failures = run_bench(bench, arguments.rtl, work)
        print(f"logic: {bench} gave {failures} failures")
        total += failures
    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
