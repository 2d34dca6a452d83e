#!/usr/bin/env python3
"""Start-up bench figures"""
import argparse
import os
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.waveform import figure, read_table
from function_figures import refresh_ends, startup, supplies_up, vb_at_refresh_ends

# VB counts as settled within this of its last value, as in the function bench.
TOLERANCE = 1e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="startup.txt")
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"startup: reading {path}")
    table = read_table(path, ["vb", "refb_a", "refb_b", "v(vdd)", "v(vddclk)"])

    # count each network's refreshes once the supplies are up
    up = supplies_up(table)
    counts = {phase: refresh_ends(table, phase, up).size for phase in ("refb_a", "refb_b")}
    print(f"startup: supplies up at {up * 1e6:.4f} us, refreshes " + ", ".join(f"{phase} {count}" for phase, count in counts.items()))

    # read VB where the core reads it, then time its settling
    _, ends, values = vb_at_refresh_ends(table)
    figure("refreshes", min(counts.values()))
    figure("vb_v", values[-1])
    figure("startup_us", 1e6 * startup(table, TOLERANCE))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
