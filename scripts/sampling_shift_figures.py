#!/usr/bin/env python3
"""Sampling shift figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cutwell import MeasureError
from cutwell.shift import sampling_shifts
from cutwell.waveform import figure, read_table

COLUMNS = ["held", "held_quiet", "p1e", "p1e_quiet", "p2", "p2_quiet"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="sampling_shift.txt")
    parser.add_argument("--start", type=float, default=250e-9, help="first sampling instant measured, in seconds")
    parser.add_argument("--samples", type=int, default=16)
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"sampling shift: reading {path}")
    shifts, edges, levels = sampling_shifts(read_table(path, COLUMNS), arguments.start, arguments.samples)
    for shift, edge, level in zip(shifts, edges, levels):
        print(f"sampling shift: {shift * 1e12:+8.3f} ps effective, {edge * 1e12:+8.3f} ps edge, {level * 1e3:+7.3f} mV p1e level")
    figure("shift_ps", np.max(np.abs(shifts)) * 1e12)
    figure("edge_shift_ps", np.max(np.abs(edges)) * 1e12)
    # What the edge does not explain comes from Mb's on-resistance, which p1e's level sets.
    figure("resistance_shift_ps", np.max(np.abs(shifts - edges)) * 1e12)
    figure("p1e_ripple_mvpp", (np.max(levels) - np.min(levels)) * 1e3)
    figure("samples", shifts.size)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sampling shift: {error}")
